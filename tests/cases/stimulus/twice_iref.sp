* stand-in current
.param iref_stand_in=7u
