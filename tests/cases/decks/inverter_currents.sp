* Drain currents of an inverter's pull-down and pull-up
* --------------------------------------------------------------------------
* inverter_currents.sp
* Two instances, each with one device on and its output held near a rail
* --------------------------------------------------------------------------
${header}
.include ${netlist}

vpwr vpwr 0 1.8
vdrain_n out_n 0 0.05
vdrain_p out_p 0 1.75

* input high, only the nfet conducts
xdown vpwr 0 0 vpwr vpwr out_n ${cell}

* input low, only the pfet conducts
xup 0 0 0 vpwr vpwr out_p ${cell}

.control
set numdgt=12
op
let nfet_current = -i(vdrain_n)
let pfet_current = i(vdrain_p)
print nfet_current pfet_current
echo wearout_done
.endc
.end
