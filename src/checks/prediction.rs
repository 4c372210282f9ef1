// ============================================================================
// checks/prediction.rs -- sizing predictions against measured bench runs
// ============================================================================

use crate::corners::Corner;
use std::collections::BTreeMap;
use std::path::Path;

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

pub const GM1_TOLERANCE_PCT:   f64 = 15.0;
pub const GAIN_TOLERANCE_DB:   f64 = 1.5;
pub const NOISE_TOLERANCE_PCT: f64 = 15.0;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    Gm1,
    Gain,
    Noise,
}

impl Figure {
    pub const ALL: [Figure; 3] = [Figure::Gm1, Figure::Gain, Figure::Noise];

    pub fn name(self) -> &'static str {
        match self {
            Figure::Gm1 => "gm1_us",
            Figure::Gain => "gain_db",
            Figure::Noise => "noise_nv",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Figure::Gain => "dB",
            Figure::Gm1 | Figure::Noise => "%",
        }
    }

    pub fn tolerance(self) -> f64 {
        match self {
            Figure::Gm1 => GM1_TOLERANCE_PCT,
            Figure::Gain => GAIN_TOLERANCE_DB,
            Figure::Noise => NOISE_TOLERANCE_PCT,
        }
    }

    // Gain is already logarithmic, so it is compared as a difference in dB.
    pub fn deviation(self, predicted: f64, measured: f64) -> f64 {
        match self {
            Figure::Gain => predicted - measured,
            Figure::Gm1 | Figure::Noise => (predicted - measured) / measured * 100.0,
        }
    }
}

// uS, dB and nV/rtHz at 1 MHz
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub gm1_us: f64,
    pub gain_db: f64,
    pub noise_nv: f64,
}

impl Figures {
    pub fn get(&self, figure: Figure) -> f64 {
        match figure {
            Figure::Gm1 => self.gm1_us,
            Figure::Gain => self.gain_db,
            Figure::Noise => self.noise_nv,
        }
    }
}

// A zero or negative figure is refused on either side, because a dead bench
// or an unset size reads as one and a relative deviation against it is void.
fn positive(value: f64, what: &str, origin: &str) -> Result<f64, String> {
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("{}: {} is {}, not a positive number", origin, what, value));
    }
    Ok(value)
}

// ----------------------------------------------------------------------------
// Predictions
// ----------------------------------------------------------------------------

// [[prediction]] only, other tables ignored
pub fn parse_predictions(text: &str, origin: &str) -> Result<BTreeMap<String, Figures>, String> {
    let document: toml::Table = toml::from_str(text).map_err(|e| format!("{}: {}", origin, e))?;
    let entries = match document.get("prediction") {
        Some(toml::Value::Array(entries)) if !entries.is_empty() => entries,
        Some(_) => return Err(format!("{}: 'prediction' is not an array of [[prediction]] tables", origin)),
        None => return Err(format!("{}: no [[prediction]] entries", origin)),
    };

    let mut predictions = BTreeMap::new();
    for (index, entry) in entries.iter().enumerate() {
        let at = format!("{} prediction {}", origin, index + 1);
        let table = entry.as_table().ok_or(format!("{}: not a table", at))?;
        let corner = match table.get("corner") {
            Some(toml::Value::String(name)) if !name.is_empty() => name.clone(),
            Some(_) => return Err(format!("{}: corner is not a name", at)),
            None => return Err(format!("{}: no corner", at)),
        };
        let at = format!("{} ({})", at, corner);

        let number = |figure: Figure| -> Result<f64, String> {
            let value = match table.get(figure.name()) {
                Some(toml::Value::Float(value)) => *value,
                Some(toml::Value::Integer(value)) => *value as f64,
                Some(other) => return Err(format!("{}: {} = {} is not a number", at, figure.name(), other)),
                None => return Err(format!("{}: no {}", at, figure.name())),
            };
            positive(value, figure.name(), &at)
        };
        let figures = Figures { gm1_us: number(Figure::Gm1)?, gain_db: number(Figure::Gain)?, noise_nv: number(Figure::Noise)? };

        if predictions.insert(corner.clone(), figures).is_some() {
            return Err(format!("{}: corner {} is predicted twice", origin, corner));
        }
    }
    Ok(predictions)
}

pub fn load_predictions(path: &Path) -> Result<BTreeMap<String, Figures>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse_predictions(&text, &path.display().to_string())
}

// ----------------------------------------------------------------------------
// Measured figures
// ----------------------------------------------------------------------------

pub const GM_BENCH:    &str = "gm";
pub const NOISE_BENCH: &str = "gm_noise";

// A run file may hold two "BENCH CORNER:" lines when runs were appended. That
// is refused, because neither line is known to be the last run.
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub at: String,
    pub fields: BTreeMap<String, String>,
}

impl Run {
    fn parsed(&self, name: &str) -> Result<f64, String> {
        let text = self.fields.get(name).ok_or(format!("{}: no {}", self.at, name))?;
        text.parse().map_err(|_| format!("{}: {}={} is not a number", self.at, name, text))
    }

    // Any finite value, for figures such as dBc that are negative.
    pub fn value(&self, name: &str) -> Result<f64, String> {
        let value = self.parsed(name)?;
        if value.is_finite() {
            Ok(value)
        } else {
            Err(format!("{}: {} is {}, not a finite number", self.at, name, value))
        }
    }

    pub fn number(&self, name: &str) -> Result<f64, String> {
        positive(self.parsed(name)?, name, &self.at)
    }
}

pub fn parse_run(text: &str, bench: &str, corner: &str, origin: &str) -> Result<Run, String> {
    let head = format!("{} {}:", bench, corner);
    let lines: Vec<(usize, &str)> = text
        .lines()
        .enumerate()
        .filter_map(|(number, line)| line.trim().strip_prefix(head.as_str()).map(|rest| (number + 1, rest)))
        .collect();
    let (number, rest) = match lines.as_slice() {
        [line] => *line,
        [] => return Err(format!("{}: no line '{}'", origin, head)),
        _ => return Err(format!("{}: {} lines '{}'", origin, lines.len(), head)),
    };

    // Fields
    let at = format!("{}:{}", origin, number);
    let mut fields = BTreeMap::new();
    for field in rest.split(',') {
        let field = field.trim();
        let (name, value) = field.split_once('=').ok_or(format!("{}: '{}' is not name=value", at, field))?;
        let (name, value) = (name.trim(), value.trim());
        if name.is_empty() || value.is_empty() {
            return Err(format!("{}: '{}' is not name=value", at, field));
        }
        if fields.insert(name.to_string(), value.to_string()).is_some() {
            return Err(format!("{}: {} is given twice", at, name));
        }
    }
    Ok(Run { at, fields })
}

pub fn read_run(runs: &Path, bench: &str, corner: &str) -> Result<Run, String> {
    let path = runs.join(format!("{}_{}.txt", bench, corner));
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", origin, e))?;
    parse_run(&text, bench, corner, &origin)
}

// Gm1 is taken from the gm bench, not from gm1_ac_us of the noise bench,
// because the gain estimate on the same line is built from it.
pub fn measure(runs: &Path, corner: &str) -> Result<Figures, String> {
    let gm = read_run(runs, GM_BENCH, corner)?;
    let noise = read_run(runs, NOISE_BENCH, corner)?;
    Ok(Figures { gm1_us: gm.number("gm1_us")?, gain_db: gm.number("gain_est_db")?, noise_nv: noise.number("vn_1mhz_nv")? })
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub corner: String,
    pub predicted: Figures,
    pub measured: Figures,
}

impl Row {
    pub fn deviation(&self, figure: Figure) -> f64 {
        figure.deviation(self.predicted.get(figure), self.measured.get(figure))
    }

    // Written so that a NaN deviation misses.
    pub fn meets(&self, figure: Figure) -> bool {
        self.deviation(figure).abs() <= figure.tolerance()
    }

    pub fn passed(&self) -> bool {
        Figure::ALL.iter().all(|&figure| self.meets(figure))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub rows: Vec<Row>,
}

impl Report {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(Row::passed)
    }

    pub fn misses(&self) -> usize {
        self.rows.iter().map(|row| Figure::ALL.iter().filter(|&&figure| !row.meets(figure)).count()).sum()
    }

    // Largest deviation in magnitude; a tie goes to the corner listed first.
    pub fn worst(&self, figure: Figure) -> Option<&Row> {
        let mut worst: Option<&Row> = None;
        for row in &self.rows {
            let larger = match worst {
                None => true,
                Some(current) => row.deviation(figure).abs() > current.deviation(figure).abs(),
            };
            if larger {
                worst = Some(row);
            }
        }
        worst
    }

    pub fn table(&self) -> String {
        let mut out = String::from("sizing prediction against measured bench runs\n");
        out.push_str(&format!(
            "{:<12} {:>9} {:>9} {:>8}  {:>9} {:>9} {:>8}  {:>9} {:>9} {:>8}  {}\n",
            "corner", "gm1_us", "measured", "dev %", "gain_db", "measured", "dev dB", "noise_nv", "measured", "dev %", "result"
        ));
        for row in &self.rows {
            let missed: Vec<&str> = Figure::ALL.iter().filter(|&&f| !row.meets(f)).map(|f| f.name()).collect();
            let result = if missed.is_empty() { "pass".to_string() } else { format!("FAIL {}", missed.join(", ")) };
            out.push_str(&format!(
                "{:<12} {:>9.1} {:>9.1} {:>+8.2}  {:>9.2} {:>9.2} {:>+8.2}  {:>9.2} {:>9.2} {:>+8.2}  {}\n",
                row.corner,
                row.predicted.gm1_us,
                row.measured.gm1_us,
                row.deviation(Figure::Gm1),
                row.predicted.gain_db,
                row.measured.gain_db,
                row.deviation(Figure::Gain),
                row.predicted.noise_nv,
                row.measured.noise_nv,
                row.deviation(Figure::Noise),
                result
            ));
        }

        // Worst corners and verdict
        out.push('\n');
        for figure in Figure::ALL {
            if let Some(row) = self.worst(figure) {
                out.push_str(&format!(
                    "worst {:<9} {:<12} {:>+8.2} {:<2}  (limit {} {})\n",
                    figure.name(),
                    row.corner,
                    row.deviation(figure),
                    figure.unit(),
                    figure.tolerance(),
                    figure.unit()
                ));
            }
        }
        let comparisons = self.rows.len() * Figure::ALL.len();
        match self.passed() {
            true => out.push_str(&format!("prediction PASS: {} comparisons within limits\n", comparisons)),
            false => out.push_str(&format!("prediction FAIL: {} of {} comparisons miss\n", self.misses(), comparisons)),
        }
        out
    }
}

// A prediction for a corner outside the limits is refused too, since the
// sizing step and the limits have then drifted apart.
pub fn compare(predictions: &BTreeMap<String, Figures>, runs: &BTreeMap<String, Figures>, corners: &[Corner]) -> Result<Report, String> {
    if corners.is_empty() {
        return Err("prediction check: no corners to compare".to_string());
    }
    let mut rows = Vec::new();
    for corner in corners {
        if rows.iter().any(|row: &Row| row.corner == corner.name) {
            return Err(format!("prediction check: corner {} is listed twice", corner.name));
        }
        let predicted = predictions.get(&corner.name).ok_or(format!("prediction check: no prediction for corner {}", corner.name))?;
        let measured = runs.get(&corner.name).ok_or(format!("prediction check: no measured figures for corner {}", corner.name))?;
        rows.push(Row { corner: corner.name.clone(), predicted: predicted.clone(), measured: measured.clone() });
    }
    if let Some(extra) = predictions.keys().find(|name| !corners.iter().any(|c| &&c.name == name)) {
        return Err(format!("prediction check: corner {} is predicted but not among the limits' corners", extra));
    }
    Ok(Report { rows })
}

// Every unreadable run named at once
pub fn run(sizing: &Path, runs: &Path, corners: &[Corner]) -> Result<Report, String> {
    let predictions = load_predictions(sizing)?;
    let mut measured = BTreeMap::new();
    let mut errors = Vec::new();
    for corner in corners {
        match measure(runs, &corner.name) {
            Ok(figures) => {
                measured.insert(corner.name.clone(), figures);
            }
            Err(error) => errors.push(error),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    compare(&predictions, &measured, corners)
}

// ----------------------------------------------------------------------------
// Centring of C_d
// ----------------------------------------------------------------------------

// C_d is sized on the predicted Gm1 at tt; the extracted cell's Gm1 there
// must lie within this of it, relative to the extracted value.
pub const CENTRING_TOLERANCE_PCT: f64 = 5.0;

pub fn centring(predicted_us: f64, extracted_us: f64) -> Result<f64, String> {
    if !(predicted_us.is_finite() && predicted_us > 0.0 && extracted_us.is_finite() && extracted_us > 0.0) {
        return Err(format!("C_d centring: Gm1 {} uS predicted and {} uS extracted are not both positive", predicted_us, extracted_us));
    }
    let deviation = 100.0 * (predicted_us - extracted_us) / extracted_us;
    if deviation.abs() <= CENTRING_TOLERANCE_PCT {
        Ok(deviation)
    } else {
        Err(format!(
            "C_d centring: sized on Gm1 {:.1} uS at tt, the extracted cell gives {:.1} uS, {:+.2} % against {} %",
            predicted_us, extracted_us, deviation, CENTRING_TOLERANCE_PCT
        ))
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn centring_just_past_the_limit_and_a_factor_of_two() {
        assert!((centring(104.9, 100.0).unwrap() - 4.9).abs() < 1e-9);
        assert!((centring(95.1, 100.0).unwrap() + 4.9).abs() < 1e-9);
        assert!(centring(105.1, 100.0).unwrap_err().contains("+5.10 %"));
        assert!(centring(94.9, 100.0).unwrap_err().contains("-5.10 %"));
        assert!(centring(200.0, 100.0).is_err());
        assert!(centring(50.0, 100.0).is_err());
        assert!(centring(f64::NAN, 100.0).unwrap_err().contains("not both positive"));
        assert!(centring(100.0, 0.0).unwrap_err().contains("not both positive"));
    }

    const SIZING: &str = "[sizes]\nm1_w_um = 5.0\n\n[[prediction]]\ncorner   = \"tt\"\ngm1_us   = 201.3\ngain_db  = 48.20\nnoise_nv = 22.10\n";

    #[test]
    fn prediction_reads_and_other_tables_are_ignored() {
        let predictions = parse_predictions(SIZING, "case").unwrap();
        assert_eq!(predictions.len(), 1);
        assert_eq!(predictions["tt"], Figures { gm1_us: 201.3, gain_db: 48.20, noise_nv: 22.10 });
        let whole = SIZING.replace("201.3", "201");
        assert_eq!(parse_predictions(&whole, "case").unwrap()["tt"].gm1_us, 201.0);
    }

    #[test]
    fn unreadable_prediction_fails() {
        for (from, to, expected) in [
            ("gm1_us   = 201.3", "gm1_us   = \"201.3\"", "is not a number"),
            ("gm1_us   = 201.3", "gm1_us   = nan", "not a positive number"),
            ("noise_nv = 22.10", "noise_nv = 0.0", "not a positive number"),
            ("gain_db  = 48.20\n", "", "no gain_db"),
            ("corner   = \"tt\"\n", "", "no corner"),
            ("gm1_us   = 201.3", "gm1_us   = 20 1.3", "case"),
        ] {
            let error = parse_predictions(&SIZING.replace(from, to), "case").unwrap_err();
            assert!(error.contains(expected), "{}: {}", to, error);
        }
        assert!(parse_predictions("[sizes]\nm1_w_um = 5.0\n", "case").unwrap_err().contains("no [[prediction]]"));
        assert!(parse_predictions("prediction = 3\n", "case").unwrap_err().contains("not an array"));
    }

    #[test]
    fn duplicated_corner_fails() {
        let twice = format!("{}\n{}", SIZING, &SIZING[SIZING.find("[[prediction]]").unwrap()..]);
        assert!(parse_predictions(&twice, "case").unwrap_err().contains("predicted twice"));
    }

    #[test]
    fn run_line_reads_among_other_lines() {
        let text = "gm_noise tt: vn_1mhz_nv=1\nsignoff sim\n  gm tt: rout_kohm=626.6, gm1_us=195.3 , gain_est_db=47.8\ngm ss_cold: gm1_us=1\n";
        let run = parse_run(text, "gm", "tt", "case").unwrap();
        assert_eq!((run.at.as_str(), run.fields.len()), ("case:3", 3));
        assert_eq!(run.number("gm1_us").unwrap(), 195.3);
    }

    #[test]
    fn unreadable_run_line_fails() {
        let error = parse_run("gm tt: gm1_us=1\ngm tt: gm1_us=2\n", "gm", "tt", "case").unwrap_err();
        assert!(error.contains("2 lines"), "{}", error);
        let error = parse_run("gm ss: gm1_us=1\n", "gm", "tt", "case").unwrap_err();
        assert!(error.contains("no line 'gm tt:'"), "{}", error);
        let error = parse_run("x\ngm tt: gm1_us=195,3\n", "gm", "tt", "case").unwrap_err();
        assert_eq!(error, "case:2: '3' is not name=value");
        let error = parse_run("gm tt: gm1_us=1, gm1_us=2\n", "gm", "tt", "case").unwrap_err();
        assert!(error.contains("given twice"), "{}", error);
        let run = parse_run("gm tt: gm1_us=NaN, rout_kohm=-3, gain_est_db=4x7, vn_1mhz_nv=inf\n", "gm", "tt", "case").unwrap();
        assert_eq!(run.number("gm1_us").unwrap_err(), "case:1: gm1_us is NaN, not a positive number");
        assert_eq!(run.number("rout_kohm").unwrap_err(), "case:1: rout_kohm is -3, not a positive number");
        assert_eq!(run.number("gain_est_db").unwrap_err(), "case:1: gain_est_db=4x7 is not a number");
        assert_eq!(run.number("vn_1mhz_nv").unwrap_err(), "case:1: vn_1mhz_nv is inf, not a positive number");
        assert_eq!(run.number("gm1_ac_us").unwrap_err(), "case:1: no gm1_ac_us");
    }

    #[test]
    fn nan_deviation_misses() {
        let figures = Figures { gm1_us: 1.0, gain_db: 1.0, noise_nv: 1.0 };
        let row = Row { corner: "tt".into(), predicted: Figures { gm1_us: f64::NAN, ..figures.clone() }, measured: figures };
        assert!(!row.meets(Figure::Gm1));
        assert!(row.meets(Figure::Gain));
        assert!(!Report { rows: vec![] }.passed());
    }
}
