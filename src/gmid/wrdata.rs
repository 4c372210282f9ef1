// ============================================================================
// gmid/wrdata.rs -- reader of ngspice wrdata files
// ============================================================================

use std::path::Path;

// Written with wr_vecnames and wr_singlescale: one line of vector names, the
// scale first, then one row of numbers per point.
#[derive(Debug)]
pub struct Columns {
    pub origin: String,
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Columns {
    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let index = self
            .names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .ok_or(format!("{}: no column {}", self.origin, name))?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }

    pub fn len(&self) -> usize {
        self.rows.len()
    }

    pub fn is_empty(&self) -> bool {
        self.rows.is_empty()
    }
}

pub fn parse(text: &str, origin: &str) -> Result<Columns, String> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let (_, header) = lines.next().ok_or(format!("{}: empty file", origin))?;
    let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
    if names.iter().any(|n| n.parse::<f64>().is_ok()) {
        return Err(format!("{}:1: the first line holds numbers, not vector names", origin));
    }
    let mut rows = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != names.len() {
            return Err(format!("{}:{}: {} values where {} columns are named", origin, index + 1, fields.len(), names.len()));
        }
        let mut row = Vec::with_capacity(fields.len());
        for (field, name) in fields.iter().zip(&names) {
            let value: f64 = field.parse().map_err(|_| format!("{}:{}: '{}' in column {} is not a number", origin, index + 1, field, name))?;
            if !value.is_finite() {
                return Err(format!("{}:{}: {} in column {} is not finite", origin, index + 1, field, name));
            }
            row.push(value);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(format!("{}: no rows", origin));
    }
    Ok(Columns { origin: origin.to_string(), names, rows })
}

pub fn load(path: &Path) -> Result<Columns, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse(&text, &path.display().to_string())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn columns_are_read_by_name() {
        let columns = parse(" v-sweep  @m.x1[gm]\n 0.0e+00  1.5e-05 \n 2.0e-03  1.6e-05\n", "case").unwrap();
        assert_eq!(columns.len(), 2);
        assert_eq!(columns.column("@M.X1[GM]").unwrap(), vec![1.5e-5, 1.6e-5]);
        assert!(columns.column("@m.x1[id]").unwrap_err().contains("no column @m.x1[id]"));
    }

    #[test]
    fn garbled_or_short_rows_fail_with_their_line() {
        let error = parse("a b\n1 2\n3 x4\n", "case").unwrap_err();
        assert_eq!(error, "case:3: 'x4' in column b is not a number");
        let error = parse("a b\n1 2\n3\n", "case").unwrap_err();
        assert_eq!(error, "case:3: 1 values where 2 columns are named");
        assert!(parse("a b\n1 nan\n", "case").unwrap_err().contains("not finite"));
        assert!(parse("", "case").unwrap_err().contains("empty"));
        assert!(parse("a b\n", "case").unwrap_err().contains("no rows"));
        assert!(parse("1 2\n3 4\n", "case").unwrap_err().contains("vector names"));
    }
}
