# a reference current and no sizes

set iref_ua 10.0
