* QB admittance at one bias, at 1, 10 and 100 MHz

vqb QB 0 dc {qb_bias} ac 1

.control
set num_threads=1
ac dec 1 1e6 1e8
let capacitance = -imag(i(vqb)) / (2 * pi * real(frequency))
let c_1m_f = capacitance[0]
let c_10m_f = capacitance[1]
let c_100m_f = capacitance[2]
print c_1m_f c_10m_f c_100m_f
.endc
.end
