* Operating point of one kit nfet at a fixed gate voltage
* --------------------------------------------------------------------------
* nfet_op.sp
* Drain current at a given gate bias
* --------------------------------------------------------------------------
${header}

vgate gate 0 ${vgs}
vdrain drain 0 ${vds}
xdut drain gate 0 0 sky130_fd_pr__nfet_01v8 w=${w} l=${l}

.control
op
let drain_current = -i(vdrain)
print drain_current
echo wearout_done
.endc
.end
