* DC transfer of inverter variants
* --------------------------------------------------------------------------
* inverter_vtc.sp
* One swept input, one supply per variant
* --------------------------------------------------------------------------
${header}

* variants
${subckts}

* input and instances
vin in 0 0
${instances}

.control
dc vin 0 ${vdd} ${step}
set filetype=binary
write out.raw ${vectors}
echo wearout_done
.endc
.end
