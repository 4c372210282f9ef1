int1_gm common-mode loop step with fixed output capacitance
* ============================================================================
* cmstep.sp -- common-mode loop step of int1_gm, outputs free
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param cout    = 4.45p
.param vstep   = 10m

* ----------------------------------------------------------------------------
* Supply, inputs and loaded outputs
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vinp   inp   0     {vin_cm}
Vinn   inn   0     {vin_cm}
Cp     outp  0     {cout}
Cn     outn  0     {cout}

* The reference steps by 10 mV at 1 us, so the overshoot of the output common
* mode over its own step reads the loop's damping directly.
Vvcm   vcm   0     PULSE({vout_cm} {vout_cm+vstep} 1u 1n 1n 10u 20u)

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* The copy is drawn from ground so that Vdd carries only the block's current.
Vvref  nvref 0     {vref}
Eamp   namp  0     nvref nref 1e6
Vsense namp  nref  0
XRref  nref  0     0  sky130_fd_pr__res_high_po W=1.41 L=433 m=1 mult=1
Fcopy  0     iref  Vsense 1

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm iref vdd 0 int1_gm

.control
set num_threads=1
tran 1n 5u
let common = (v(outp) + v(outn))/2
meas tran cm_before find common at=0.99u
meas tran cm_final  find common at=4.9u
meas tran cm_peak   max  common from=1u to=4.9u
let cm_step_mv       = 1000*(cm_final - cm_before)
let cm_overshoot_pct = 100*(cm_peak - cm_final)/(cm_final - cm_before)
print cm_step_mv
print cm_overshoot_pct
.endc
.end
