* Supply current and power of an included resistor
* --------------------------------------------------------------------------
* divider_power.sp
* One resistor from its own file across a 2 V supply
* --------------------------------------------------------------------------
.include ${resistor}

vsupply top 0 2

.control
op
let current = -i(vsupply)
let power = 2 * current
print current
print power
echo wearout_done
.endc
.end
