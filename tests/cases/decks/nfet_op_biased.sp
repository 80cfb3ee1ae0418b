* Operating point of one kit nfet with its source lifted off the bulk
* --------------------------------------------------------------------------
* nfet_op_biased.sp
* Drain current at a given gate and source bias
* --------------------------------------------------------------------------
${header}

vsource source 0 ${vsb}
vgate gate source ${vgs}
vdrain drain source ${vds}
xdut drain gate source 0 sky130_fd_pr__nfet_01v8 w=${w} l=${l}

.control
op
let drain_current = -i(vdrain)
print drain_current
echo wearout_done
.endc
.end
