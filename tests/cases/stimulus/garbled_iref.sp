* stand-in current that is no current
.param iref_stand_in=abc
