* Instance of a subcircuit that is defined nowhere
* --------------------------------------------------------------------------
* unknown_subckt.sp
* Load instance whose subcircuit no file defines
* --------------------------------------------------------------------------
vsupply top 0 1
xload top 0 nokit_resistor

.control
op
echo wearout_done
.endc
.end
