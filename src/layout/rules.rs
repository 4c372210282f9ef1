// ============================================================================
// layout/rules.rs -- sky130 design-rule values used by the drawers
// ============================================================================

// All values in nm. Rule names as in the kit's Magic deck sky130A.tech (drc
// style, "full" variant) and KLayout deck sky130A_mr.drc.

pub const GRID: i64                     = 5;     // x.1b manufacturing grid, OFFGRID checks of sky130A_mr.drc

// ----------------------------------------------------------------------------
// Wells, diffusion and implants
// ----------------------------------------------------------------------------

pub const NWELL_SPACE: i64              = 1270;  // nwell.2a, both decks
pub const NWELL_ENCLOSE_PDIFF: i64      = 180;   // diff/tap.8, sky130A.tech
pub const NWELL_ENCLOSE_NTAP: i64       = 180;   // diff/tap.10, sky130A.tech
pub const PTAP_SPACE_NWELL: i64         = 130;   // diff/tap.11, sky130A.tech
pub const DIFF_SPACE: i64               = 270;   // difftap.3, both decks
pub const IMPLANT_ENCLOSE_DIFF: i64     = 125;   // nsd/psd.5a, kit generator surround in sky130A.tcl
pub const IMPLANT_SPACE: i64            = 380;   // nsdm.1 and psdm.1, sky130A_mr.drc
pub const DIFF_OVERHANG_GATE: i64       = 250;   // poly.7, sky130A.tech

// ----------------------------------------------------------------------------
// Poly and gates
// ----------------------------------------------------------------------------

pub const POLY_SPACE: i64               = 210;   // poly.2, both decks
pub const POLY_OVERHANG_GATE: i64       = 130;   // poly.8, sky130A.tech
pub const NPC_ENCLOSE_LICON: i64        = 100;   // npc surround of poly contacts, sky130A.tech cifoutput NPC
pub const NPC_SPACE_DIFF_LICON: i64     = 90;    // licon.4, sky130A_mr.drc

// ----------------------------------------------------------------------------
// Licon and li1
// ----------------------------------------------------------------------------

pub const LICON_SIZE: i64               = 170;   // licon.1 and licon.3, both decks
pub const LICON_SPACE: i64              = 170;   // licon.2, both decks
pub const DIFF_ENCLOSE_LICON_DIR: i64   = 60;    // licon.5c, sky130A.tech
pub const POLY_ENCLOSE_LICON: i64       = 50;    // licon.8, sky130A.tech
pub const POLY_ENCLOSE_LICON_DIR: i64   = 80;    // licon.8a, sky130A.tech
pub const LICON_SPACE_GATE: i64         = 55;    // licon.11, sky130A.tech
pub const POLY_LICON_SPACE_DIFF: i64    = 190;   // licon.14, sky130A.tech
pub const POLY_LICON_SPACE_PDIFF: i64   = 235;   // licon.9 + psdm.5a, sky130A.tech
pub const LI_SPACE: i64                 = 170;   // li.3, both decks
pub const LI_ENCLOSE_LICON_DIR: i64     = 80;    // li.5, both decks

// ----------------------------------------------------------------------------
// Mcon, met1 and vias
// ----------------------------------------------------------------------------

pub const MCON_SIZE: i64                = 170;   // ct.1 and mcon.1, both decks
pub const MCON_SPACE: i64               = 190;   // ct.2, both decks
pub const MET1_ENCLOSE_MCON_DIR: i64    = 60;    // m1.5, both decks
pub const MET1_WIDTH: i64               = 140;   // m1.1, both decks
pub const MET1_SPACE: i64               = 140;   // m1.2, both decks
pub const MET1_WIDE: i64                = 3000;  // huge_m1 of sky130A_mr.drc, wider than this both ways
pub const MET1_WIDE_SPACE: i64          = 280;   // m1.3ab, sky130A_mr.drc
pub const MET1_AREA: i64                = 83_000;  // m1.6 in nm2, both decks
pub const MET1_HOLE_AREA: i64           = 140_000; // m1.7 in nm2, sky130A_mr.drc
pub const VIA1_SIZE: i64                = 150;   // via.1a, sky130A_mr.drc
pub const VIA1_ENCLOSE: i64             = 85;    // via.5a for met1 and m2.5 for met2, sky130A_mr.drc
pub const VIA2_SIZE: i64                = 200;   // via2.1a, sky130A_mr.drc
pub const VIA2_ENCLOSE: i64             = 85;    // via2.4a for met2 and via2.5 for met3, sky130A_mr.drc
pub const VIA2_M2_ENCLOSE: i64          = 40;    // via2.4, sky130A_mr.drc
pub const VIA2_M3_ENCLOSE: i64          = 65;    // via2.5, sky130A_mr.drc
pub const MET2_WIDTH: i64               = 140;   // m2.1, sky130A_mr.drc
pub const MET2_SPACE: i64               = 140;   // m2.2, sky130A_mr.drc
pub const MET3_WIDTH: i64               = 300;   // m3.1, sky130A_mr.drc
pub const MET3_SPACE: i64               = 300;   // m3.2, sky130A_mr.drc
pub const MET3_WIDE_SPACE: i64          = 400;   // m3.3cd, sky130A_mr.drc, met3.3d of sky130A.tech
pub const VIA2_SPACE: i64               = 200;   // via2.2, sky130A_mr.drc
pub const VIA3_SIZE: i64                = 200;   // via3.1, sky130A_mr.drc
pub const VIA3_SPACE: i64               = 200;   // via3.2, sky130A_mr.drc
pub const VIA3_M3_ENCLOSE: i64          = 60;    // via3.4, sky130A_mr.drc
pub const VIA3_M3_ENCLOSE_DIR: i64      = 90;    // via3.5, both decks
pub const VIA3_M4_ENCLOSE: i64          = 65;    // m4.3, sky130A_mr.drc
pub const MET4_WIDTH: i64               = 300;   // m4.1, both decks
pub const MET4_WIDE_SPACE: i64          = 400;   // m4.5ab, sky130A_mr.drc, met4.5b of sky130A.tech

// ----------------------------------------------------------------------------
// MiM capacitor (cap_mim_m3_1)
// ----------------------------------------------------------------------------

pub const CAPM_WIDTH: i64               = 1000;  // capm.1, both decks
pub const CAPM_SPACE: i64               = 840;   // capm.2a, both decks
pub const CAPM_PLATE_SPACE: i64         = 1200;  // capm.2b, sky130A_mr.drc, between plates grown by capm.3
pub const MET3_ENCLOSE_CAPM: i64        = 140;   // capm.3, both decks
pub const CAPM_ENCLOSE_VIA3: i64        = 140;   // capm.4, sky130A_mr.drc (80 around the 320 nm mimcc in sky130A.tech)
pub const CAPM_SPACE_VIA3: i64          = 140;   // capm.5, sky130A_mr.drc (80 from the via3 contact in sky130A.tech)
pub const CAPM_SPACE_VIA2: i64          = 140;   // capm.8, sky130A.tech, 100 from the via2 contact that is 40 larger
pub const CAPM_SPACE_MET3: i64          = 1340;  // capm.11, sky130A.tech (500 in sky130A_mr.drc)

// ----------------------------------------------------------------------------
// High-resistance poly (res_high_po)
// ----------------------------------------------------------------------------

pub const RES_WIDTH: i64                = 1410;  // device sky130_fd_pr__res_high_po_1p41, sky130A.tech extract
pub const RES_SPACE: i64                = 480;   // res_spacing of the kit generator, sky130A.tcl
pub const RES_HEAD: i64                 = 2080;  // licon.1c slot plus licon.8a, above the 2160 of sky130A.tech
pub const RES_SLOT_LENGTH: i64          = 2000;  // licon.1c, sky130A.tech
pub const RES_SLOT_WIDTH: i64           = 190;   // licon.1b, sky130A.tech
pub const RES_SLOT_OFFSET: i64          = 260;   // slot inner edge from the body centre, kit generator
pub const RPM_ENCLOSE_POLY: i64         = 200;   // rpm.3, sky130A.tech cifoutput RPM
pub const RES_PSDM_ENCLOSE_POLY: i64    = 110;   // sky130A.tech cifoutput PSDM of xhrpoly
pub const RES_NPC_ENCLOSE_POLY: i64     = 95;    // sky130A.tech cifoutput NPC of xhrpoly
pub const RPM_WIDTH: i64                = 1270;  // rpm.1a, sky130A_mr.drc
pub const RPM_SPACE: i64                = 840;   // rpm.2, sky130A_mr.drc
pub const RES_SPACE_DIFF: i64           = 480;   // poly.9, sky130A.tech
pub const RES_SPACE_NDIFF: i64          = 525;   // rpm.3 + rpm.6 + nsd.5a, sky130A.tech
pub const RES_SPACE_POLY: i64           = 400;   // rpm.3 + rpm.7, sky130A.tech
