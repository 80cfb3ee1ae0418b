* Divider whose control block never signs off
* --------------------------------------------------------------------------
* no_end_mark.sp
* Complete run without the closing echo
* --------------------------------------------------------------------------
vsupply top 0 1
rload top 0 1k

.control
op
print -i(vsupply)
.endc
.end
