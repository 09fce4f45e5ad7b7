# sizes file whose m1 width is no number
set iref_ua 19.0
array set role_size {
    m1 {W four L 0.5 nf 1}
}
array set device_role {
    M1L m1
}
