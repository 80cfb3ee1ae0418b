* Wiring capacitances of one cell as ngspice reads them
* --------------------------------------------------------------------------
* cell_capacitances.sp
* One instance of the cell with every capacitance printed
* --------------------------------------------------------------------------
${header}
.include ${netlist}

vpwr vpwr 0 1.8
vin in 0 0
xcell in 0 0 vpwr vpwr out ${cell}

.control
set numdgt=12
op
${prints}
echo wearout_done
.endc
.end
