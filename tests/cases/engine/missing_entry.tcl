# sizes file with the m1 role's width missing
set iref_ua 19.0
array set role_size {
    m1 {L 0.5 nf 1}
}
array set device_role {
    M1L m1
}
