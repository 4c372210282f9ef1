int1_gm input-referred noise at 1 MHz with outputs held
* ============================================================================
* gm_noise.sp -- input-referred noise density of int1_gm
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.param iu_ratio = 2.2849

* ----------------------------------------------------------------------------
* Supply and differential input
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vicm   nicm  0     {vin_cm}

* The one source splits +-1/2 onto the inputs, so that ngspice refers the
* noise to v(inp) - v(inn) and not to either side.
Vdiff  nvd   0     dc 0 ac 1
Einp   inp   nicm  nvd   0     0.5
Einn   inn   nicm  nvd   0    -0.5

* ----------------------------------------------------------------------------
* Held outputs and output current
* ----------------------------------------------------------------------------
Vvcm   vcm   0     {vout_cm}
Voutp  outp  0     {vout_cm}
Voutn  outn  0     {vout_cm}

* Until int1 is drawn, two bench sinks take I_u = iu_ratio IREF from the
* outputs, as DAC1's two units will at every word. A current-controlled
* source adds no noise.
Fiup   outp  0     Vsense {iu_ratio}
Fiun   outn  0     Vsense {iu_ratio}

* A held source's current runs from the output into the source, so
* i_d = i(Voutp) - i(Voutn), and v(nid) carries it at 1 V per A.
Hp     nid   nidp  Voutp  1
Hn     nidp  0     Voutn -1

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

* transfer per volt across inp and inn, kept as a variable because the
* noise analysis starts a new plot
ac lin 1 1meg 1meg
let transfer = mag(v(nid)/(v(inp) - v(inn)))
set transfer_1mhz = $&transfer

* noise at 1 MHz
noise v(nid) Vdiff lin 1 1meg 1meg
setplot noise1

* figures, with Gm1 half of |i_d/v_d| as in the gm bench
let gm1_ac_us    = 1e6*$transfer_1mhz/2
let vn_1mhz_nv   = 1e9*inoise_spectrum
let iout_1mhz_pa = 1e12*onoise_spectrum
print vn_1mhz_nv
print gm1_ac_us
print iout_1mhz_pa
.endc
.end
