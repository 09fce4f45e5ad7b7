# a size given as a bare list

set iref_ua 10.0

array set role_size {
    inv_n {0.42 0.15 1}
    inv_p {W 0.84 L 0.15 nf 1}
}

array set device_role {
    MN inv_n
    MP inv_p
}
