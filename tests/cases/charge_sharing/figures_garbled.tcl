# figures file with a garbled vtp for the charge-sharing study tests

set corner tt
set figures {
    vtn          6.6e-01
    vtp          0.98V
    kappa        6.5e-04
    c1           5.2e-14
    c2           5.0e-14
    cs_step      1.5e-01
    cs_charge    8.0e-15
}
