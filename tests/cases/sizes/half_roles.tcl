# roles with no table of their sizes

set iref_ua 10.0

array set device_role {
    MN inv_n
    MP inv_p
}
