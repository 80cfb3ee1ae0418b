* Delay and slew of one timing arc in one side state
* --------------------------------------------------------------------------
* arc.sp
* Every grid point of one arc, one transient each
* --------------------------------------------------------------------------
${models}
.include ${netlist}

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
${points}
echo wearout_done
.endc
.end
