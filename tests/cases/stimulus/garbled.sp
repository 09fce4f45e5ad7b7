* bench whose stand-in current is garbled
.include garbled_iref.sp
Iref vdd iref {iref_stand_in}
.end
