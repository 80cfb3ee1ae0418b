* Delay and slew of one timing arc under sampled device shifts
* --------------------------------------------------------------------------
* lvf.sp
* Every LVF point of one arc, for each set of knobs
* --------------------------------------------------------------------------
${models}
.include ${netlist}

* knobs of the first case, moved by alterparam
${parameters}

* supplies
vpwr VPWR 0 ${vdd}
vgnd VGND 0 0

* cell
xdut ${connections} ${cell}

* related pin, held side pins
vin ${related} 0 pwl(0 0 1 0)
${side}

* load
cload ${output} 0 1f

.control
${cases}
echo wearout_done
.endc
.end
