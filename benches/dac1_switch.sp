DAC1 charge per period while the word toggles at 64 MHz
* ============================================================================
* dac1_switch.sp -- DAC1 charge error per period at 64 MHz
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vout_cm = 1.10
.param vref    = 1.0
.param period  = 15.625n
.param edge    = 100p

* ----------------------------------------------------------------------------
* Supply and held outputs
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Voutp  outp  0     {vout_cm}
Voutn  outn  0     {vout_cm}

* ----------------------------------------------------------------------------
* DAC1 word
* ----------------------------------------------------------------------------
* Both units toggle together: word -1 for two periods, then +1 for two and
* -1 again, so each word has one period just after a change and one without.
Va     dac_a  0    PULSE(0 {vdd} {2*period} {edge} {edge} {2*period - edge} {8*period})
Vab    dac_ab 0    PULSE({vdd} 0 {2*period} {edge} {edge} {2*period - edge} {8*period})
Vb     dac_b  0    PULSE(0 {vdd} {2*period} {edge} {edge} {2*period - edge} {8*period})
Vbb    dac_bb 0    PULSE({vdd} 0 {2*period} {edge} {edge} {2*period - edge} {8*period})

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
Vvref  nvref 0     {vref}
Eamp   namp  0     nvref nref 1e6
Vsense namp  nref  0
XRref  nref  0     0  sky130_fd_pr__res_high_po W=1.41 L=433 m=1 mult=1
Fdac   0     irefd Vsense 1

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xdac outp outn dac_a dac_ab dac_b dac_bb irefd vdd 0 dac1

.control
set num_threads=1
tran 20p 95n

* x1 charge in periods 2 to 6: +1 just after a change, +1 held, -1 just
* after a change, -1 held; the operating point is the steady state at -1
let ix = (i(Voutn) - i(Voutp))/2
meas tran q_changed_plus  integ ix from=31.25n to=46.875n
meas tran q_held_plus     integ ix from=46.875n to=62.5n
meas tran q_changed_minus integ ix from=62.5n to=78.125n
meas tran q_held_minus    integ ix from=78.125n to=93.75n

* figures against the held unit charge I_u T
let unit_charge       = (q_held_minus - q_held_plus)/2
let iu_ua             = 1e6*unit_charge/15.625e-9
let dq_minus_pct      = 100*(q_changed_minus - q_held_minus)/unit_charge
let dq_plus_pct       = 100*(q_changed_plus - q_held_plus)/unit_charge
let charge_error_pct  = max(abs(dq_minus_pct), abs(dq_plus_pct))
let asymmetry_pct     = (dq_plus_pct + dq_minus_pct)/2
let delay_ps          = 1e12*15.625e-9*(dq_plus_pct - dq_minus_pct)/400
print iu_ua
print dq_minus_pct
print dq_plus_pct
print charge_error_pct
print asymmetry_pct
print delay_ps
.endc
.end
