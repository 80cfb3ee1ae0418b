* VTH sweep of single devices at low drain bias
* --------------------------------------------------------------------------
* vth_sweep.sp
* Gate sweep of lone devices, one drain source each
* --------------------------------------------------------------------------
${header}

* gate drive, mirrored for the pfets
vgate gate 0 0
egate gate_p 0 gate 0 -1

* devices under test
${devices}

.control
dc vgate 0 ${vmax} ${step}
set filetype=binary
write out.raw ${vectors}
echo wearout_done
.endc
.end
