* Stress-state transient of one cell
* --------------------------------------------------------------------------
* classify.sp
* Cell transient with saved channel currents
* --------------------------------------------------------------------------
${header}

* supplies
vpwr VPWR 0 ${supply}
vgnd VGND 0 0

* cell, flattened
${cell}

* inputs
${inputs}

* loads
${loads}

.control
save ${vectors}

* step capped at ten samples and a twentieth of an input edge, scaled off round times
tran ${step} ${stop} 0 ${max_step}

* resample onto the fixed step; .option interp stops short once a step cap is set
linearize
set filetype=binary
write out.raw ${vectors}
echo wearout_done
.endc
.end
