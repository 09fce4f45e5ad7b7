# MP drawn with two fingers here but one in the netlist

set iref_ua 10.0

array set role_size {
    inv_n {W 0.42 L 0.15 nf 1}
    inv_p {W 0.84 L 0.15 nf 2}
}

array set device_role {
    MN inv_n
    MP inv_p
}
