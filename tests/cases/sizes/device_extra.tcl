# a size for MQ, which the pair does not have

set iref_ua 10.0

array set role_size {
    inv_n {W 0.42 L 0.15 nf 1}
    inv_p {W 0.84 L 0.15 nf 1}
}

array set device_role {
    MN inv_n
    MP inv_p
    MQ inv_n
}
