int1_gm operating point, supply and reference current
* ============================================================================
* op.sp -- supply current of int1_gm with outputs held
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param iu_ratio = 2.2686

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
op
let idd_ua  = -i(Vdd)*1e6
let iref_ua = i(Vsense)*1e6
print idd_ua
print iref_ua
.endc
.end
