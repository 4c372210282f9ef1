int1 common-mode loop step at trim codes 0 and 31
* ============================================================================
* cmstep.sp -- common-mode loop step of int1 on its drawn bank
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param vstep   = 10m
.param code31  = 0

* ----------------------------------------------------------------------------
* Supply, inputs and free outputs
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vinp   inp   0     {vin_cm}
Vinn   inn   0     {vin_cm}

* ----------------------------------------------------------------------------
* DAC1 at word 0 and the trim code
* ----------------------------------------------------------------------------
* Unit A steers to outp and unit B to outn, so each output carries I_u. The
* trim ports start at code 0 and follow VDD for code 31.
Vwa    dac_a  0    0
Vwab   dac_ab 0    {vdd}
Vwb    dac_b  0    {vdd}
Vwbb   dac_bb 0    0
Etrim  trim   0    vdd 0 {code31}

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
* Block
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm iref dac_a dac_ab dac_b dac_bb trim trim trim trim trim vdd 0 int1

* The outputs start from vcm. With the outputs free the differential mode is
* an integrator whose gain left Newton's cold start in gmin stepping; the
* node set is released before the operating point is taken.
.nodeset v(outp)={vout_cm} v(outn)={vout_cm}

.control
set num_threads=1
* KLU solves the extracted int1 several times faster than the default
* sparse solver. On int1 with wire resistance, KLU alone failed Newton's
* first 100 iterations and every operating point fell back on gmin
* stepping. A shunt of 1e12 Ohm from every node to ground gives each node
* a diagonal of its own; the operating point then converges directly in
* about 20 iterations, and the shunts draw some 30 nA of the supply current.
option klu
option rshunt=1e12
* Only the outputs are kept: the extracted int1 has tens of thousands of
* nodes, and keeping them all costs memory and time in every step.
save v(outp) v(outn)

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
alterparam code31 = 1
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
