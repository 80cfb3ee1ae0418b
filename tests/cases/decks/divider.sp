* Supply current through an included resistor
* --------------------------------------------------------------------------
* divider.sp
* One resistor from its own file across a 1 V supply
* --------------------------------------------------------------------------
.include ${resistor}

vsupply top 0 1

.control
op
let current = -i(vsupply)
print current
echo wearout_done
.endc
.end
