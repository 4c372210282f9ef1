int1_gm common-mode loop step at trim codes 0 and 31
* ============================================================================
* cmstep.sp -- common-mode loop step of int1_gm, outputs free
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param iu_ratio = 2.2686
.param cfix    = 9.194p
.param cfloat  = 0.192p
.param clsb    = 0.34p
.param code    = 0
.param vstep   = 10m

* ----------------------------------------------------------------------------
* Supply, inputs and loaded outputs
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vinp   inp   0     {vin_cm}
Vinn   inn   0     {vin_cm}
* Bench capacitors stand for the bank until it is drawn: the fixed part to
* vss on each side, the floating pair, and the trim to vss on each side. At
* code 0 the trim is open and 1 fF stands for its off switch.
Cp     outp  0     {cfix}
Cn     outn  0     {cfix}
Cf     outp  outn  {cfloat}
Ctp    outp  0     {max(code*clsb, 1f)}
Ctn    outn  0     {max(code*clsb, 1f)}

* The reference steps by 10 mV at 0.5 us, so the overshoot of the output common
* mode over its own step reads the loop's damping directly.
Vvcm   vcm   0     PULSE({vout_cm} {vout_cm+vstep} 0.5u 1n 1n 10u 20u)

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
* DAC1 stand-in
* ----------------------------------------------------------------------------
* Until int1 is drawn, two bench sinks take I_u = iu_ratio IREF from the
* outputs, as DAC1's two units will at every word.
Fiup   outp  0     Vsense {iu_ratio}
Fiun   outn  0     Vsense {iu_ratio}

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm iref vdd 0 int1_gm

.control
set num_threads=1

* code 0
tran 2n 2u
let common = (v(outp) + v(outn))/2
meas tran before0 find common at=0.49u
meas tran final0  find common at=1.9u
meas tran peak0   max  common from=0.5u to=1.9u
let step0 = final0 - before0
let over0 = (peak0 - final0)/step0
set step_code0 = $&step0
set over_code0 = $&over0

* code 31, the whole trim to vss on each side
alterparam code = 31
reset
tran 2n 2u
let common = (v(outp) + v(outn))/2
meas tran before31 find common at=0.49u
meas tran final31  find common at=1.9u
meas tran peak31   max  common from=0.5u to=1.9u
let step31 = final31 - before31
let over31 = (peak31 - final31)/step31

* figures
let cm_step_code0_mv        = 1000*$step_code0
let cm_overshoot_code0_pct  = 100*$over_code0
let cm_step_code31_mv       = 1000*step31
let cm_overshoot_code31_pct = 100*over31
print cm_step_code0_mv
print cm_overshoot_code0_pct
print cm_step_code31_mv
print cm_overshoot_code31_pct
.endc
.end
