* Delay of one sensitised path of a gate-level design
* --------------------------------------------------------------------------
* path.sp
* One timed path, each input edge a transient
* --------------------------------------------------------------------------
${models}
${netlists}

* supplies
vpwr VPWR 0 ${vdd}
vgnd VGND 0 0

* cells
${cells}

* wire capacitance and output loads
${capacitors}

* start input, held inputs
vstart ${start} 0 pwl(0 0 1 0)
${held}

.control
${edges}
echo wearout_done
.endc
.end
