# a device whose role has no size, in a file that builds its own sizes array

set iref_ua 10.0

array set role_size {
    inv_n {W 0.42 L 0.15 nf 1}
    inv_p {W 0.84 L 0.15 nf 1}
}

array set device_role {
    MN foo
    MP inv_p
}

array set sizes {}
foreach {device role} [array get device_role] {
    set sizes($device) $role_size($role)
}
