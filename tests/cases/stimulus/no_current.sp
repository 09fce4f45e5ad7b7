* bench without a stand-in current
Vdd vdd 0 {vdd}
Iref vdd iref {iref_value}
.end
