* komdelay crossing test bench, never simulated
.end
