* RC low-pass driven by a 1 GHz sine, long enough to time
* --------------------------------------------------------------------------
* cpu_burner.sp
* About a second of ngspice CPU on one thread
* --------------------------------------------------------------------------
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p

.control
tran 1p 200n
echo wearout_done
.endc
.end
