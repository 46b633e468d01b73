v1 a 0 1
r1 a 0 1k
.control
op
echo "ratio = 0.75"
echo "gain = VALUE"
.endc
