mimdraw bench: cap_cmim mismatch draws of single and m=2 instances
* ------------------------------------------------------------------
* mimdraw.sp  one draw an instance, shared by m copies
* ------------------------------------------------------------------

.param vdd=1.2 freq=1meg

* two 2.5 pF units, the C_fb unit, and one instance of it with m=2
VA1 a1 0 DC 0 AC 1
VA2 a2 0 DC 0 AC 1
VB  b  0 DC 0 AC 1
XC1 a1 0 cap_cmim w=40.8u l=40.8u
XC2 a2 0 cap_cmim w=40.8u l=40.8u
XC3 b  0 cap_cmim w=40.8u l=40.8u m=2

.csparam freq=freq

.control
set noaskquit
ac lin 1 $&freq $&freq
let w = 2*pi*freq
let unit1_ff = 1e15*abs(imag(i(va1)))/w
let unit2_ff = 1e15*abs(imag(i(va2)))/w
let double_ff = 1e15*abs(imag(i(vb)))/w
print unit1_ff unit2_ff double_ff
.endc

.end
