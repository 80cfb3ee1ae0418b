* Prose where a netlist should be
* --------------------------------------------------------------------------
* garbled.sp
* Plain sentences in place of element lines
* --------------------------------------------------------------------------
The quick brown fox jumps over the lazy dog.
Resistors are placed between the supply and ground.

.control
op
echo wearout_done
.endc
.end
