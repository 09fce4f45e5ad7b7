* a figure that is no number
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
echo "garbled = 1.2x"
.endc
.end
