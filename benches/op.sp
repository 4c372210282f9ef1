int1 operating point, supply current, Gm1 and DAC1 full scale
* ============================================================================
* op.sp -- supply current, Gm1 and DAC1 full scale of int1, outputs held
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.csparam v_fs  = 0.15

* ----------------------------------------------------------------------------
* Supply, inputs and held outputs
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vinp   inp   0     {vin_cm}
Vinn   inn   0     {vin_cm}
Vvcm   vcm   0     {vout_cm}
Voutp  outp  0     {vout_cm}
Voutn  outn  0     {vout_cm}

* ----------------------------------------------------------------------------
* DAC1 word and trim code 0
* ----------------------------------------------------------------------------
* wa and wb are the logic values of dac_a and dac_b; each input and its
* complement swing from 0 to the supply. Word 0 is wa = 0, wb = 1.
Vwa    nwa   0     0
Vwb    nwb   0     1
Ba     dac_a  0    V = v(vdd)*v(nwa)
Bab    dac_ab 0    V = v(vdd)*(1 - v(nwa))
Bb     dac_b  0    V = v(vdd)*v(nwb)
Bbb    dac_bb 0    V = v(vdd)*(1 - v(nwb))
Vtrim  trim   0    0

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

* A held source's current runs from its output into the source, so
* i(Voutn) - i(Voutp) is the current that charges x1 = v(outn) - v(outp).
* word 0
op
let idd_ua  = -i(Vdd)*1e6
let iref_ua = i(Vsense)*1e6
print idd_ua
print iref_ua
let held = i(Voutn) - i(Voutp)
set zero = $&held

* 2 mV differential input at word 0, as in the gm bench of int1_gm
alter Vinp dc = 1.251
alter Vinn dc = 1.249
op
let held = i(Voutn) - i(Voutp)
set step = $&held
alter Vinp dc = 1.25
alter Vinn dc = 1.25

* word +1: both units on outn
alter Vwa dc = 1
alter Vwb dc = 1
op
let held = i(Voutn) - i(Voutp)
set plus = $&held

* word -1: both units on outp
alter Vwa dc = 0
alter Vwb dc = 0
op
let held = i(Voutn) - i(Voutp)
set minus = $&held

* figures: a full-scale word moves each unit between the outputs, so the
* x1 current moves by 4 I_u from word -1 to word +1
let gm1_us        = 1e6*($step - $zero)/2/2e-3
let ifs_ua        = 1e6*($minus - $plus)/4
let fs_ratio      = ifs_ua/(gm1_us*v_fs)
let change_plus   = $plus - $zero
let change_minus  = $minus - $zero
let x1_sign_plus  = change_plus/abs(change_plus)
let x1_sign_minus = change_minus/abs(change_minus)
print gm1_us
print ifs_ua
print fs_ratio
print x1_sign_plus
print x1_sign_minus
.endc
.end
