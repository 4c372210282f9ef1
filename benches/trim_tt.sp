int1 differential capacitance at codes 0 and 31 and the code at f_u
* ============================================================================
* trim_tt.sp -- C_d of int1 over the trim and the code nearest f_u
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vin_cm  = 1.25
.param vout_cm = 1.10
.param vref    = 1.0
.csparam f_u   = 3.5651e6

* ----------------------------------------------------------------------------
* Supply, inputs and outputs held at DC only
* ----------------------------------------------------------------------------
* The inductors hold the outputs at DC and are open at f_u, where a unit
* current into outn and out of outp sees the differential capacitance.
Vdd    vdd   0     {vdd}
Vinp   inp   0     {vin_cm}
Vinn   inn   0     {vin_cm}
Vvcm   vcm   0     {vout_cm}
Voutp  hp    0     {vout_cm}
Voutn  hn    0     {vout_cm}
Lp     hp    outp  1e6
Ln     hn    outn  1e6
Iacp   outp  0     dc 0 ac 1
Iacn   0     outn  dc 0 ac 1

* ----------------------------------------------------------------------------
* DAC1 at word 0 and the trim code
* ----------------------------------------------------------------------------
Vwa    dac_a  0    0
Vwab   dac_ab 0    {vdd}
Vwb    dac_b  0    {vdd}
Vwbb   dac_bb 0    0
* b0 to b4 are the logic values of the trim bits, each port at the supply
* when its bit is set.
Vb0    nb0   0     0
Vb1    nb1   0     0
Vb2    nb2   0     0
Vb3    nb3   0     0
Vb4    nb4   0     0
Bt0    trim0 0     V = v(vdd)*v(nb0)
Bt1    trim1 0     V = v(vdd)*v(nb1)
Bt2    trim2 0     V = v(vdd)*v(nb2)
Bt3    trim3 0     V = v(vdd)*v(nb3)
Bt4    trim4 0     V = v(vdd)*v(nb4)

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
Vvref  nvref 0     {vref}
Eamp   namp  0     nvref nref 1e6
Vsense namp  nref  0
XRref  nref  0     0  sky130_fd_pr__res_high_po W=1.41 L=433 m=1 mult=1
Fcopy  0     iref  Vsense 1

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm iref dac_a dac_ab dac_b dac_bb trim0 trim1 trim2 trim3 trim4 vdd 0 int1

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
* Only what the figures need is kept, for the extracted int1's many nodes.
save v(outp) v(outn) i(Voutp) i(Voutn)

* Gm1 with the outputs held, as in the op bench
op
let held = i(Voutn) - i(Voutp)
set zero = $&held
alter Vinp dc = 1.251
alter Vinn dc = 1.249
op
let held = i(Voutn) - i(Voutp)
set step = $&held
alter Vinp dc = 1.25
alter Vinn dc = 1.25
let gm1 = ($step - $zero)/2/2e-3
set gm1_s = $&gm1

* C_d = 1/(2 pi f |x1|) for a unit current. Each ac run solves the operating
* point of the extracted int1 again, so C_d is read at codes 0 and 31 and at
* the code that their line puts nearest Gm1/(2 pi f_u), the bank being
* linear in the code; only set variables reach from one plot to the next.
ac lin 1 $&f_u $&f_u
let x1 = v(outn) - v(outp)
let cd = 1/(2*pi*f_u*mag(x1))
set cd_first = $&cd

alter Vb0 dc = 1
alter Vb1 dc = 1
alter Vb2 dc = 1
alter Vb3 dc = 1
alter Vb4 dc = 1
ac lin 1 $&f_u $&f_u
let x1 = v(outn) - v(outp)
let cd = 1/(2*pi*f_u*mag(x1))
set cd_last = $&cd

let wanted = $gm1_s/(2*pi*f_u)
let code = floor(31*(wanted - $cd_first)/($cd_last - $cd_first) + 0.5)
let code = code*(code gt 0)
let code = code - (code - 31)*(code gt 31)
set best = $&code
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16)
alter Vb0 dc = $&bit0
alter Vb1 dc = $&bit1
alter Vb2 dc = $&bit2
alter Vb3 dc = $&bit3
alter Vb4 dc = $&bit4
ac lin 1 $&f_u $&f_u
let x1 = v(outn) - v(outp)
let cd = 1/(2*pi*f_u*mag(x1))
set cd_best = $&cd

* figures
let gm1_us         = 1e6*$gm1_s
let cd_code0_pf    = 1e12*$cd_first
let cd_code31_pf   = 1e12*$cd_last
let trim_code_tt   = $best
let cd_code_tt_pf  = 1e12*$cd_best
let fu_code_tt_mhz = 1e-6*$gm1_s/(2*pi*$cd_best)
print gm1_us
print cd_code0_pf
print cd_code31_pf
print trim_code_tt
print cd_code_tt_pf
print fu_code_tt_mhz
.endc
.end
