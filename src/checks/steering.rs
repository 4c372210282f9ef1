// ============================================================================
// checks/steering.rs -- DAC1 level table traced through a netlist
// ============================================================================

use std::collections::BTreeMap;

// ----------------------------------------------------------------------------
// Level table
// ----------------------------------------------------------------------------

// (word, dac_a, dac_b, output of unit A, output of unit B)
pub const LEVELS: [(i32, bool, bool, &str, &str); 3] = [
    (1, true, true, "outn", "outn"),
    (0, false, true, "outp", "outn"),
    (-1, false, false, "outp", "outp"),
];

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
struct Fet {
    name: String,
    pfet: bool,
    drain: String,
    gate: String,
    source: String,
}

// Transistors of one subcircuit; a device line that cannot be read fails.
fn transistors(netlist: &str, cell: &str) -> Result<Vec<Fet>, String> {
    let mut inside = false;
    let mut found = Vec::new();
    for (number, line) in netlist.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_lowercase()) {
            Some(w) if w == ".subckt" => inside = words.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell)),
            Some(w) if w == ".ends" => inside = false,
            Some(w) if inside && w.starts_with('x') => {
                let Some(model) = words.iter().find(|w| w.starts_with("sky130_fd_pr__")) else {
                    return Err(format!("line {}: no kit model in '{}'", number + 1, line.trim()));
                };
                let pfet = model.contains("pfet");
                if !(pfet || model.contains("nfet")) {
                    continue;
                }
                if words.len() < 6 {
                    return Err(format!("line {}: a transistor needs four nets: '{}'", number + 1, line.trim()));
                }
                found.push(Fet { name: words[0][1..].to_string(), pfet, drain: words[1].into(), gate: words[2].into(), source: words[3].into() });
            }
            _ => {}
        }
    }
    if found.is_empty() {
        return Err(format!("no transistors of {} in the netlist", cell));
    }
    Ok(found)
}

// The switch gate's driver: an inverter from VSW whose input is one port
fn driver_input(fets: &[Fet], gate: &str) -> Result<String, String> {
    let up: Vec<&Fet> = fets.iter().filter(|f| f.pfet && f.drain == gate).collect();
    let down: Vec<&Fet> = fets.iter().filter(|f| !f.pfet && f.drain == gate && f.source == "vss").collect();
    match (up.as_slice(), down.as_slice()) {
        ([p], [n]) if p.gate == n.gate && p.source == "vsw" => Ok(p.gate.clone()),
        _ => Err(format!("switch gate {} is not driven by one inverter from vsw", gate)),
    }
}

// Output of each unit sink for each port level; a unit with no switch on or
// with two on fails.
pub fn trace(netlist: &str, cell: &str) -> Result<BTreeMap<(i32, String), String>, String> {
    let fets = transistors(netlist, cell)?;
    let mut table = BTreeMap::new();
    for (word, dac_a, dac_b, _, _) in LEVELS {
        let level = |port: &str| -> Result<bool, String> {
            match port {
                "dac_a" => Ok(dac_a),
                "dac_ab" => Ok(!dac_a),
                "dac_b" => Ok(dac_b),
                "dac_bb" => Ok(!dac_b),
                other => Err(format!("a switch driver reads {}, not a DAC1 input", other)),
            }
        };
        for unit in ["MA", "MB"] {
            let sink = fets.iter().find(|f| f.name == unit).ok_or(format!("no unit sink {}", unit))?;
            let mut on = Vec::new();
            // dummies, whose drain and source share the net, are no switches
            for switch in fets.iter().filter(|f| !f.pfet && f.source == sink.drain && f.drain != f.source && f.name != unit) {
                if !level(&driver_input(&fets, &switch.gate)?)? {
                    on.push(switch.drain.clone());
                }
            }
            match on.as_slice() {
                [output] => {
                    table.insert((word, unit.to_string()), output.clone());
                }
                _ => return Err(format!("word {}: unit {} is steered to {} outputs ({:?})", word, unit, on.len(), on)),
            }
        }
    }
    Ok(table)
}

// Every entry of the level table, each mismatch named
pub fn compare(table: &BTreeMap<(i32, String), String>) -> Vec<String> {
    let mut wrong = Vec::new();
    for (word, _, _, a, b) in LEVELS {
        for (unit, wanted) in [("MA", a), ("MB", b)] {
            match table.get(&(word, unit.to_string())) {
                Some(output) if output == wanted => {}
                Some(output) => wrong.push(format!("word {}: unit {} goes to {} instead of {}", word, unit, output, wanted)),
                None => wrong.push(format!("word {}: unit {} was not traced", word, unit)),
            }
        }
    }
    wrong
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = ".subckt dac1 outp outn dac_a dac_ab dac_b dac_bb iref vdd vss
XMA xa ngate nsa vss sky130_fd_pr__nfet_01v8 L=1 W=5 m=2 mult=2
XMB xb ngate nsb vss sky130_fd_pr__nfet_01v8 L=1 W=5 m=2 mult=2
XRA1 nsa vss vss sky130_fd_pr__res_high_po_1p41 L=20 mult=1
XMSAp outp gap xa vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 m=1 mult=1
XMSAn outn gan xa vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 m=1 mult=1
XMSBp outp gbp xb vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 m=1 mult=1
XMSBn outn gbn xb vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 m=1 mult=1
XMDU xa vss xa vss sky130_fd_pr__nfet_01v8 L=1 W=5 m=2 mult=2
XMPAp gap dac_a vsw vsw sky130_fd_pr__pfet_01v8 L=0.5 W=4 m=2 mult=2
XMNAp gap dac_a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 m=1 mult=1
XMPAn gan dac_ab vsw vsw sky130_fd_pr__pfet_01v8 L=0.5 W=4 m=2 mult=2
XMNAn gan dac_ab vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 m=1 mult=1
XMPBp gbp dac_b vsw vsw sky130_fd_pr__pfet_01v8 L=0.5 W=4 m=2 mult=2
XMNBp gbp dac_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 m=1 mult=1
XMPBn gbn dac_bb vsw vsw sky130_fd_pr__pfet_01v8 L=0.5 W=4 m=2 mult=2
XMNBn gbn dac_bb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 m=1 mult=1
.ends dac1
";

    #[test]
    fn the_level_table_holds() {
        let table = trace(GOOD, "dac1").unwrap();
        assert!(compare(&table).is_empty(), "{:?}", compare(&table));
        assert_eq!(table[&(1, "MA".to_string())], "outn");
        assert_eq!(table[&(-1, "MB".to_string())], "outp");
    }

    #[test]
    fn swapped_drivers_are_named() {
        let swapped = GOOD.replace("XMPAp gap dac_a", "XMPAp gap dac_ab").replace("XMNAp gap dac_a", "XMNAp gap dac_ab")
            .replace("XMPAn gan dac_ab", "XMPAn gan dac_a").replace("XMNAn gan dac_ab", "XMNAn gan dac_a");
        let wrong = compare(&trace(&swapped, "dac1").unwrap());
        assert_eq!(wrong.len(), 3, "{:?}", wrong);
        assert!(wrong[0].contains("unit MA goes to outp instead of outn"), "{:?}", wrong);
    }

    #[test]
    fn swapped_outputs_are_named() {
        let swapped = GOOD.replace("XMSBp outp", "XMSBp outx").replace("XMSBn outn", "XMSBn outp").replace("XMSBp outx", "XMSBp outn");
        assert_eq!(compare(&trace(&swapped, "dac1").unwrap()).len(), 3);
    }

    #[test]
    fn broken_netlists_fail() {
        assert!(trace(&GOOD.replace("XMNAp gap dac_a vss", "XMNAp gap dac_b vss"), "dac1").unwrap_err().contains("not driven by one inverter"));
        assert!(trace(&GOOD.replace("XMSAp outp gap xa", "XMSAp outp gan xa"), "dac1").unwrap_err().contains("2 outputs"));
        assert!(trace(&GOOD.replace("XMA xa", "XMX xa"), "dac1").unwrap_err().contains("no unit sink MA"));
        assert!(trace(GOOD, "int1_gm").unwrap_err().contains("no transistors"));
        assert!(trace(&GOOD.replace("XMSAn outn gan xa vss sky130_fd_pr__nfet_01v8", "XMSAn outn sky130_fd_pr__nfet_01v8"), "dac1").is_err());
    }
}
