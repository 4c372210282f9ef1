int1_gm transconductance and output resistance with outputs held
* ============================================================================
* gm.sp -- Gm1, output resistance and gain estimate of int1_gm
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param iu_ratio = 2.2849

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

* Each op starts a new plot, so the currents are kept as variables.
* rest
op
let held = i(Voutp)
set held_p0 = $&held
let held = i(Voutn)
set held_n0 = $&held

* 2 mV differential input, common mode kept
alter Vinp dc = 1.251
alter Vinn dc = 1.249
op
let held = i(Voutp)
set held_p1 = $&held
let held = i(Voutn)
set held_n1 = $&held

* 20 mV differential output, common mode kept, inputs at rest
alter Vinp dc = 1.25
alter Vinn dc = 1.25
alter Voutp dc = 1.11
alter Voutn dc = 1.09
op
let held = i(Voutp)
set held_p2 = $&held
let held = i(Voutn)
set held_n2 = $&held

* figures: a held source's current runs from outp into the source, so the
* current the block sinks from an output is -i(Vout)
let gm1_us      = 1e6*(($held_n1 - $held_n0) - ($held_p1 - $held_p0))/2/2e-3
let rout_kohm   = 1e-3*0.02/(($held_n2 - $held_n0) - ($held_p2 - $held_p0))
let gain_est_db = 20*log10(2*gm1_us*1e-6*rout_kohm*1e3)
print gm1_us
print rout_kohm
print gain_est_db
.endc
.end
