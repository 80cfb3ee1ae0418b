* Level 1 nfet gate sweep written to a binary raw file
* --------------------------------------------------------------------------
* device_raw.sp
* Gate sweep saving the drain current of the device
* --------------------------------------------------------------------------
.model nlevel1 nmos level=1 vto=0.5 kp=100u

vgate G 0 0
vdrain D 0 0.05
m1 D G 0 0 nlevel1 w=1u l=1u

.control
save all @m1[id]
dc vgate 0 1 0.25
set filetype=binary
write out.raw V(G) @m1[id] i(vdrain)
echo wearout_done
.endc
.end
