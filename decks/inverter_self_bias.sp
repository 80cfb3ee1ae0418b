* Self-biased inverter at its inversion point
* --------------------------------------------------------------------------
* inverter_self_bias.sp
* Output fed back to the input through a resistor
* --------------------------------------------------------------------------
${header}

* variant
${subckt}

* supply, inverter and feedback
vdd vdd 0 ${vdd}
${instance}
rfeedback out in ${ohms}

.control
op
let vinv = v(in)
let idc = -i(vdd)
${transconductances}
print vinv idc ${names}
echo wearout_done
.endc
.end
