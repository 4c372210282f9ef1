int1 output common mode over the differential swing
* ============================================================================
* swing.sp -- output common mode of int1 at the swing ends
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param idist   = 21u

* ----------------------------------------------------------------------------
* Supply, inputs and free outputs
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vinp   inp   0     {vin_cm}
Vinn   inn   0     {vin_cm}
Vvcm   vcm   0     {vout_cm}
Vdiff  outp  outn  0

* The two currents together ask the common-mode loop for about a tenth of its tail
* current range, as a load-to-tail mismatch would.
Idistp 0     outp  {idist}
Idistn 0     outn  {idist}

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
* DAC1 at word 0 and trim code 0
* ----------------------------------------------------------------------------
* Unit A steers to outp and unit B to outn, so each output carries I_u.
Vwa    dac_a  0    0
Vwab   dac_ab 0    {vdd}
Vwb    dac_b  0    {vdd}
Vwbb   dac_bb 0    0
Vtrim  trim   0    0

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

* rest
op
let common = (v(outp) + v(outn))/2 - v(vcm)
set rest = $&common

* positive end
alter Vdiff dc = 0.18
op
let common = (v(outp) + v(outn))/2 - v(vcm)
set plus_cm   = $&common
set plus_high = $&v(outp)
set plus_low  = $&v(outn)

* negative end
alter Vdiff dc = -0.18
op
let common = (v(outp) + v(outn))/2 - v(vcm)
set minus_cm   = $&common
set minus_high = $&v(outn)
set minus_low  = $&v(outp)

* figures
let cm_rest_mv  = 1000*$rest
let cm_shift_mv = 1000*max(abs($plus_cm - $rest), abs($minus_cm - $rest))
let out_high_v  = max($plus_high, $minus_high)
let out_low_v   = min($plus_low, $minus_low)
print cm_rest_mv
print cm_shift_mv
print out_high_v
print out_low_v
.endc
.end
