* bench that includes its stand-in current twice
.include twice_iref.sp
.include twice_iref.sp
Iref vdd iref {iref_stand_in}
.end
