int1_gm third harmonic of the output current with outputs held
* ============================================================================
* gm_hd3.sp -- third harmonic of int1_gm output current
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param vin_pk  = 50m
.param fin     = 1Meg
.param iu_ratio = 2.2849

* time grid and window
.param nstep   = 500
.param nsettle = 1
.param nwin    = 2

* copies for the control block
.csparam fin     = {fin}
.csparam nstep   = {nstep}
.csparam nsettle = {nsettle}
.csparam nwin    = {nwin}

* ----------------------------------------------------------------------------
* Supply, inputs and held outputs
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vinp   inp   0     SIN({vin_cm}  {vin_pk} {fin})
Vinn   inn   0     SIN({vin_cm} {-vin_pk} {fin})
Vvcm   vcm   0     {vout_cm}
Voutp  outp  0     {vout_cm}
Voutn  outn  0     {vout_cm}

* Until int1 is drawn, two bench sinks take I_u = iu_ratio IREF from the
* outputs, as DAC1's two units will at every word.
Fiup   outp  0     Vsense {iu_ratio}
Fiun   outn  0     Vsense {iu_ratio}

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

* transient on a uniform grid
let tstep = 1/(fin*nstep)
let tstop = (nsettle + nwin)/fin
tran $&tstep $&tstop 0 $&tstep
linearize

* i(Vout) is the current that an output sends into its held source, so this
* is the current sunk from outn less that sunk from outp, and the two unit
* sinks cancel in it.
let diff_current = i(Voutp) - i(Voutn)

* The window ends one step before the last period closes, so the duplicate
* end point is left out and the sums below are exact over whole periods.
let first  = nsettle*nstep
let last   = (nsettle + nwin)*nstep - 1
let window = time[first,last]
let wave   = diff_current[first,last]

* wrdata pairs a vector with its plot's scale, so the window is made the scale
* to keep both columns the same length.
setscale window
wrdata hd3_window.txt wave

* harmonic sums
let phase       = 2*pi*fin*window
let cos1        = 2*mean(wave*cos(phase))
let sin1        = 2*mean(wave*sin(phase))
let cos3        = 2*mean(wave*cos(3*phase))
let sin3        = 2*mean(wave*sin(3*phase))
let fundamental = sqrt(cos1^2 + sin1^2)
let third       = sqrt(cos3^2 + sin3^2)

* figures
let hd3_dbc = 20*log10(third/fundamental)
let i1_ua   = 1e6*fundamental
print hd3_dbc
print i1_ua
.endc
.end
