* Include of a model file that does not exist
* --------------------------------------------------------------------------
* missing_include.sp
* Relative include of an absent model file
* --------------------------------------------------------------------------
.include nokit_models.spice

vsupply top 0 1
rload top 0 1k

.control
op
echo wearout_done
.endc
.end
