* Values that overflow or have no number
* --------------------------------------------------------------------------
* non_finite.sp
* Prints an overflowed product and its difference
* --------------------------------------------------------------------------
vsupply top 0 1
rload top 0 1k

.control
op

* overflow gives inf, and inf minus inf gives nan
let huge = 1e300 * 1e300
let hole = huge - huge
print huge
print hole
echo wearout_done
.endc
.end
