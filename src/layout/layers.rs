// ============================================================================
// layout/layers.rs -- sky130 GDS layer and datatype numbers
// ============================================================================

use super::Layer;

// Numbers as in the kit's sky130A.tech (cifoutput style gdsii and cifinput
// style sky130) and the layer names of sky130A.lyp.

const fn layer(name: &'static str, gds: i16, datatype: i16) -> Layer {
    Layer { name, gds, datatype }
}

// ----------------------------------------------------------------------------
// Front end
// ----------------------------------------------------------------------------

pub const NWELL: Layer     = layer("nwell", 64, 20);     // NWELL, nwell.drawing
pub const DIFF: Layer      = layer("diff", 65, 20);      // DIFF, diff.drawing
pub const TAP: Layer       = layer("tap", 65, 44);       // TAP, tap.drawing
pub const POLY: Layer      = layer("poly", 66, 20);      // POLY, poly.drawing
pub const POLY_RES: Layer  = layer("poly.res", 66, 13);  // POLYRES, res_high_po body marker
pub const NSDM: Layer      = layer("nsdm", 93, 44);      // NSDM, nsdm.drawing
pub const PSDM: Layer      = layer("psdm", 94, 20);      // PSDM, psdm.drawing
pub const NPC: Layer       = layer("npc", 95, 20);       // NPC, npc.drawing
pub const RPM: Layer       = layer("rpm", 86, 20);       // RPM, rpm.drawing

// ----------------------------------------------------------------------------
// Contacts and metals
// ----------------------------------------------------------------------------

pub const LICON1: Layer    = layer("licon1", 66, 44);    // CONT, licon1.drawing
pub const LI1: Layer       = layer("li1", 67, 20);       // LI, li1.drawing
pub const MCON: Layer      = layer("mcon", 67, 44);      // MCON, mcon.drawing
pub const MET1: Layer      = layer("met1", 68, 20);      // MET1, met1.drawing
pub const VIA1: Layer      = layer("via", 68, 44);       // VIA1, via.drawing
pub const MET2: Layer      = layer("met2", 69, 20);      // MET2, met2.drawing
pub const VIA2: Layer      = layer("via2", 69, 44);      // VIA2, via2.drawing
pub const MET3: Layer      = layer("met3", 70, 20);      // MET3, met3.drawing
pub const VIA3: Layer      = layer("via3", 70, 44);      // VIA3, via3.drawing
pub const MET4: Layer      = layer("met4", 71, 20);      // MET4, met4.drawing
pub const CAPM: Layer      = layer("capm", 89, 44);      // CAPM, capm.drawing

// ----------------------------------------------------------------------------
// Labels, pins and boundary
// ----------------------------------------------------------------------------

pub const LI1_LABEL: Layer  = layer("li1.label", 67, 5);   // LITXT
pub const LI1_PIN: Layer    = layer("li1.pin", 67, 16);    // LIPIN
pub const MET1_LABEL: Layer = layer("met1.label", 68, 5);  // MET1TXT
pub const MET1_PIN: Layer   = layer("met1.pin", 68, 16);   // MET1PIN
pub const MET2_LABEL: Layer = layer("met2.label", 69, 5);  // MET2TXT
pub const MET2_PIN: Layer   = layer("met2.pin", 69, 16);   // MET2PIN
pub const MET3_LABEL: Layer = layer("met3.label", 70, 5);  // MET3TXT
pub const MET3_PIN: Layer   = layer("met3.pin", 70, 16);   // MET3PIN
pub const PR_BOUNDARY: Layer = layer("prBoundary", 235, 4); // BOUND, prBoundary.boundary

#[cfg(test)]
mod tests {
    use super::*;

    const ALL: [Layer; 29] = [
        NWELL, DIFF, TAP, POLY, POLY_RES, NSDM, PSDM, NPC, RPM, LICON1, LI1, MCON, MET1, VIA1, MET2,
        VIA2, MET3, VIA3, MET4, CAPM, LI1_LABEL, LI1_PIN, MET1_LABEL, MET1_PIN, MET2_LABEL, MET2_PIN,
        MET3_LABEL, MET3_PIN, PR_BOUNDARY,
    ];

    fn lyp_name(layer: &Layer) -> String {
        match layer.name {
            "prBoundary" => "prBoundary.boundary".to_string(),
            name if name.contains('.') => name.to_string(),
            name => format!("{}.drawing", name),
        }
    }

    #[test]
    fn numbers_match_the_kit_layer_table() {
        // Skipped where the kit is not installed.
        let Ok(root) = std::env::var("PDK_ROOT") else {
            eprintln!("PDK_ROOT not set, kit layer table not compared");
            return;
        };
        let path = format!("{}/sky130A/libs.tech/klayout/tech/sky130A.lyp", root);
        let table = std::fs::read_to_string(&path).expect("kit layer table sky130A.lyp");
        for layer in ALL {
            let entry = format!("<name>{} - {}/{}</name>", lyp_name(&layer), layer.gds, layer.datatype);
            assert!(table.contains(&entry), "{} not in {}", entry, path);
        }
    }

    #[test]
    fn drawing_numbers() {
        assert_eq!((NWELL.gds, NWELL.datatype), (64, 20));
        assert_eq!((LICON1.gds, LICON1.datatype), (66, 44));
        assert_eq!((POLY_RES.gds, POLY_RES.datatype), (66, 13));
        assert_eq!((MET1_LABEL.gds, MET1_LABEL.datatype), (68, 5));
    }
}
