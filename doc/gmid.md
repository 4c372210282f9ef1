# gm/ID datasheet

Step 2 of the flow characterises the two transistors that the cells draw, nfet_01v8 and pfet_01v8 of sky130A, at
every process corner, supply and temperature of the specification. `cirquil gmid` writes its own ngspice sweep
decks, runs them, parses what ngspice writes with wrdata and commits the result as text tables under
tables/sky130A/, one file per batch (tt_1v80_27c.txt, ss_1v62_m40c.txt and so on). The sizing step (step 3) reads
device behaviour only from these tables, so that every size it writes traces back to a kit simulation. The figures of
sections 1 to 4 were made by `cirquil gmid` and `cirquil gmid-at` on the tables of commit 3af83cd, and those of
section 5 by `python3 tests/gmid_check.py` in the CI run of commit 3af83cd.

## 1 Sweep

A batch is one process at one supply and one temperature, and each batch is one table file. The swept points are
given in the following table.

| quantity | values |
|---|---|
| devices, finger width | nfet_01v8 at W = 5 um, pfet_01v8 at W = 4 um (one finger, nf = 1) |
| channel length | nfet_01v8 0.5, 1, 2 and 4 um; pfet_01v8 0.5, 1, 2, 4 and 8 um |
| VSB | nfet_01v8 0, 0.4 and 0.8 V; pfet_01v8 0 and 0.3 V |
| VDS | 0.1, 0.25, 0.35, 0.45, 0.5, 0.65 and 0.85 V and the supply |
| VGS | 0 V to the supply in steps of 2 mV |
| process | tt, ss, ff, sf, fs (passives typical) |
| supply | 1.62, 1.80 and 1.98 V |
| temperature | -40, 27 and 85 C |
| noise | VDS 0.5 V, VSB 0 V, gm/ID of 4, 8, 12, 16 and 20 /V, at 1 MHz |

The VDS points 0.35, 0.45, 0.65 and 0.85 V were added for the sizing step. The pfet loads of int1_gm run at a VSD
of VDD - VCM - 0.06 V, that is 0.46, 0.64 and 0.82 V at the three supplies, close to their saturation edge, where
their conductance changes fast with VSD. Interpolated between the earlier points (0.25 and 0.5 V and the supply),
that conductance came out too high, and the sizing's gain prediction was 2.6 to 4.4 dB below the gm bench. With
the added points the prediction lies within 1.5 dB at every corner (int1_gm datasheet, section 5).

The finger widths are the ones that int1_gm draws. The kit's models are binned by width, so a lookup at any other
width fails rather than borrowing a neighbour. Each batch runs two ngspice decks, each with one thread and the
kit's continuous models only. The dc deck holds all 22 devices (every length at every VSB) on a shared gate and
drain sweep, and sweeps VGS once at each VDS point. The pfets sit below ground with their gate and drain driven
negative, so the one sweep serves both devices, and their rows hold magnitudes (VSG, VSD, VBS, |vth|, |vdsat|). The
noise deck then biases one device of each length at the VGS that the dc rows give for each noise gm/ID, and reads
the kit's noise generators of that device one by one at 1 MHz.

## 2 Tables

Each dc block holds one device at one length, VDS and VSB, and its rows run from the weak-inversion peak of gm/ID
to VGS equal to the supply. The rows lie at the peak, at the grid values 32, 28, 25, 22, 20, 18, 16, 14, 12, 10,
8, 7, 6, 5, 4 and 3 /V that lie below it, and at the supply. Each grid row is interpolated between the two swept
points around it (linearly in VGS, vth and vdsat, in the logarithm for currents, conductances and capacitances).
The columns are given in the following table, per um of gate width of one finger of the block's width.

| column | unit | quantity |
|---|---|---|
| gm_id | 1/V | gm/ID |
| vgs | V | gate-source voltage |
| id_w | A/um | drain current per width |
| gds_w | S/um | output conductance per width |
| gmb_w | S/um | body transconductance per width |
| vth | V | threshold voltage at the block's VDS and VSB |
| vdsat | V | saturation voltage |
| cgg_w | F/um | gate capacitance per width |

The kit's pfet_01v8 holds gm/ID nearly flat near 17.5 /V over about 0.2 V of VSG in moderate inversion, with a dip
of 0.04 /V inside it. Each grid row is therefore placed at the last crossing of its value, and where two neighbouring
rows between 20 and 3 /V lie more than 0.12 V apart in VGS, swept points about 40 mV apart are added between them.
A gm/ID lookup between 16 and 18 /V on a pfet_01v8 is still ill-conditioned, because gm/ID changes by less than
0.2 /V there while the current changes by a factor of about 7.

Each noise block holds one device at one length, at VDS 0.5 V and VSB 0 V, with the columns gm_id, vgs, gamma and
vnf_um. gamma is the thermal noise factor S_id/(4 k T gm) of the channel noise alone. vnf_um is the flicker noise
at 1 MHz referred to the gate, times the square root of the gate area in um2 (V um/rtHz), so that a device of area
A has vnf_um / sqrt(A). Typical values at tt, 1.80 V, 27 C and gm/ID of 12 /V are given in the following table.

| device | L | gamma | vnf_um |
|---|---|---|---|
| nfet_01v8 | 0.5 um | 1.94 | 4.71e-8 V um/rtHz |
| nfet_01v8 | 2 um | 2.28 | 5.00e-8 V um/rtHz |
| pfet_01v8 | 4 um | 0.89 | 1.45e-8 V um/rtHz |
| pfet_01v8 | 8 um | 0.88 | 1.47e-8 V um/rtHz |

Every table carries its kit, its batch and a sweep line that names the whole grid. A table whose kit, batch or
sweep differs from the one that the tool would make is refused when it is loaded, with the command that remakes
it.

## 3 Lookups

A lookup takes the device, width, length, VDS, VSB and either gm/ID or VGS. Inside each block it interpolates
between rows, and across blocks it interpolates in the logarithm of L and linearly in VDS and VSB. A value beyond
the swept range of any axis is an error that names the quantity and the range, never an extrapolation. Noise is
looked up by device, width, length and gm/ID at the one noise bias. A worst-corner pick makes the same lookup in
every given table, fails if any table cannot answer and keeps the first of equal values. `cirquil gmid-at` prints
one lookup per batch, as in the following example.

    cirquil gmid-at 'nfet_01v8 w=5 l=2 vds=0.3 vsb=0.5 gm_id=12' --only tt_1v80_27c
    tt_1v80_27c gm_id 12.000 vgs 0.8180 id_w 1.5856e-6 gds_w 2.8199e-7 gmb_w 3.5961e-6 vth 0.6630 vdsat 0.1570 cgg_w 1.0905e-14

The spread of the two devices over the corners at gm/ID of 10 /V and VDS 0.5 V, read with `cirquil gmid-at`, is
given in the following table (nfet_01v8 at L = 2 um and VSB 0 V, pfet_01v8 at L = 4 um and VBS 0 V).

| batch | nfet VGS | nfet ID/W | nfet gds/ID | pfet VSG | pfet ID/W | pfet gds/ID |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.751 V | 2.43 uA/um | 0.078 /V | 1.192 V | 0.277 uA/um | 0.0171 /V |
| ss_1v80_27c | 0.766 V | 2.38 uA/um | 0.078 /V | 1.202 V | 0.272 uA/um | 0.0171 /V |
| ff_1v80_27c | 0.735 V | 2.47 uA/um | 0.078 /V | 1.182 V | 0.281 uA/um | 0.0171 /V |
| sf_1v80_27c | 0.723 V | 2.44 uA/um | 0.078 /V | 1.231 V | 0.274 uA/um | 0.0171 /V |
| fs_1v80_27c | 0.778 V | 2.41 uA/um | 0.078 /V | 1.154 V | 0.279 uA/um | 0.0172 /V |
| ss_1v62_m40c | 0.822 V | 3.30 uA/um | 0.080 /V | 1.323 V | 0.387 uA/um | 0.0173 /V |
| ss_1v62_85c | 0.722 V | 1.88 uA/um | 0.077 /V | 1.090 V | 0.200 uA/um | 0.0172 /V |

## 4 Regeneration

`cirquil gmid` regenerates every table and prints one progress line per batch. `-j N` sets the number of
workers (the core count by default), each with its own run folder under build/gmid/runs, and `--only BATCH`
limits the run to named batches. A table is written under a temporary name and renamed once whole, so a failed
batch leaves the last good table in place. The whole set and its time are given in the following table, as a
benchmark rather than a timed test.

| figure | value |
|---|---|
| batches | 45 |
| ngspice runs | 90 (a dc deck and a noise deck per batch) |
| dc sweeps | 7920 (one device at one VDS, VGS swept) |
| noise points | 2022 |
| blocks, rows | 8325, 146,443 |
| committed size | 13,646,945 bytes (13.65 MB) in 45 files |
| time on 2 cores (`taskset -c 6,7`, `-j 2`) | 84.1 s |

The time was measured once, on the tables of commit 3af83cd, by `taskset -c 6,7 target/release/cirquil gmid
--tables DIR -j 2` into a separate folder, while a CI run used two other cores of the machine. That run gave tables
equal to the committed ones except for the line that names the command. The whole set regenerates in under
2 minutes on two cores, so `make gmid-check` (part of `make test`) regenerates all 45 batches into
build/gmid/check and compares every number and word with the committed tables, numbers within 1e-6 relative. In
the CI run of commit 3af83cd every one of the 45 regenerated batches agreed with its committed table within that
limit.

## 5 Second calculations

tests/gmid_check.py, run by `make gmid-check`, compares four kinds of table value with a second calculation. It
parses the tables with its own reader and writes its own decks, which bias the pfet with its source at the supply
rather than below ground. The figures are given in the following table.

| check | point | table | second calculation | difference | limit |
|---|---|---|---|---|---|
| weak inversion, n = 1.434 | nfet_01v8 L 1 um, tt_1v80_27c | 27.43 /V | 26.96 /V | 1.8 % | 5 % |
| weak inversion, n = 1.273 | pfet_01v8 L 1 um, tt_1v80_27c | 30.69 /V | 30.37 /V | 1.0 % | 5 % |
| weak inversion, n = 1.427 | nfet_01v8 L 1 um, tt_1v80_m40c | 35.32 /V | 34.88 /V | 1.3 % | 5 % |
| weak inversion, n = 1.281 | pfet_01v8 L 1 um, tt_1v80_m40c | 39.50 /V | 38.86 /V | 1.7 % | 5 % |
| n at -40 C against n at 27 C | nfet_01v8 L 1 um | 1.4269 | 1.4343 | 0.5 % | 5 % |
| n at -40 C against n at 27 C | pfet_01v8 L 1 um | 1.2807 | 1.2730 | 0.6 % | 5 % |
| gm, .op | nfet_01v8 L 1 um, VSB 0.4 V, gm/ID 8 | 281.467 uS | 281.468 uS | 0.0001 % | 1 % |
| gds, .op | same point | 3.49323 uS | 3.49324 uS | 0.0002 % | 1 % |
| gmb, .op | same point | 52.8772 uS | 52.8773 uS | 0.0003 % | 1 % |
| ID, .op | same point | 35.1834 uA | 35.1836 uA | 0.0005 % | 1 % |
| vth, vdsat, cgg, .op | same point | 0.68203 V, 0.20992 V, 27.620 fF | 0.68203 V, 0.20992 V, 27.620 fF | below 0.0001 % | 1 % |
| gm, .op | pfet_01v8 L 4 um, VBS 0.3 V, gm/ID 8 | 15.1793 uS | 15.1794 uS | 0.0006 % | 1 % |
| gds, .op | same point | 39.6998 nS | 39.7002 nS | 0.0009 % | 1 % |
| gmb, .op | same point | 3.36897 uS | 3.36901 uS | 0.0012 % | 1 % |
| ID, .op | same point | 1.89741 uA | 1.89745 uA | 0.0017 % | 1 % |
| vth, vdsat, cgg, .op | same point | 1.10944 V, 0.21745 V, 82.246 fF | 1.10944 V, 0.21745 V, 82.246 fF | 0.0002 % or less | 1 % |
| gamma, .noise | nfet_01v8 L 2 um, gm/ID 12, tt_1v80_27c | 2.2774 | 2.2796 | 0.09 % | 5 % |
| flicker at 1 MHz, 48 um2 | nfet_01v8 L 2 um, gm/ID 12, tt_1v80_27c | 7.22 nV/rtHz | 7.7 nV/rtHz | 6.6 % | 20 % |

The weak-inversion check sets the largest gm/ID of a block (VDS 0.5 V, VSB 0 V) against 1/(n UT), with n taken from
the block's own subthreshold slope between its first two rows and UT = kT/q at the table's temperature. UT cancels
out of that comparison, so n is also compared between -40 C and 27 C. n hardly moves with temperature, and a table
swept at 27 C but labelled -40 C would give n 29 % high. The .op check runs one device at the row's bias and
compares every dc column (gm as gm_id times id_w). The noise check reads the whole output noise spectrum of one
device at 100 MHz and 1 GHz and removes the flicker part by a fit of B + A/f, where the table reads the kit's
channel noise generator alone. The flicker check divides the table's vnf_um by the square root of 48 and compares it
with the architecture's planning figure (section 3.4), which it undershoots by 6.6 %. The differences are taken
relative to the smaller of the two figures. tests/test_gmid_check.py holds 27 cases, among them each check failing
when its compared table value is doubled, a case just past and just inside each limit in both orders, and a missing
table, block, column, number, ngspice or PDK_ROOT, each of which fails.

## 6 Curves

The two plots below show gm/ID against ID/W at tt, ss and ff, 1.80 V and 27 C, at VDS 0.5 V and VSB 0 V. They are
written by doc/plots/gmid_plot.py from the committed tables. The nfet_01v8 curves are at L = 2 um and the
pfet_01v8 curves at L = 4 um. The three processes lie almost on top of each other, because they shift VGS more
than they change gm/ID at a given current density. The pfet_01v8 plot shows the plateau of section 2 between 18
and 16 /V.

![gm/ID against ID/W, nfet_01v8](gmid_nfet.svg)

![gm/ID against ID/W, pfet_01v8](gmid_pfet.svg)

## 7 Limits

The tables hold noise at VDS 0.5 V and VSB 0 V only, and a noise lookup at another drain or body bias is not
offered. Each device is swept at one finger width. The first row of many blocks lies at VGS = 0 V
(the weak-inversion peak sits at the bottom of the sweep), so a lookup between it and the next row spans several
decades of current and is coarse. This region lies below 10 nA/um and is not used for sizing. The hand
square-law point that the architecture lists beside the weak-inversion limit (section 6.2) is not computed, and
the .op comparison of section 5 takes its place.
