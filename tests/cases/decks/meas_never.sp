* Crossing measurement of a level the pulse never reaches
* --------------------------------------------------------------------------
* meas_never.sp
* 1 V pulse measured at a 2 V crossing
* --------------------------------------------------------------------------
vpulse edge 0 pulse(0 1 1n 1n 1n 5n 20n)
rload edge 0 1k

.control
tran 0.1n 10n
meas tran crossing when v(edge)=2 rise=1
print crossing
echo wearout_done
.endc
.end
