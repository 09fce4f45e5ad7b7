# MN wider than the netlist draws it

set iref_ua 10.0

array set role_size {
    inv_n {W 0.5 L 0.15 nf 1}
    inv_p {W 0.84 L 0.15 nf 1}
}

array set device_role {
    MN inv_n
    MP inv_p
}
