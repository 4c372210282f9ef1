// ============================================================================
// matrix.rs -- small dense matrices and the matrix exponential
// ============================================================================

// ----------------------------------------------------------------------------
// Row-major matrix
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Matrix {
    pub rows: usize,
    pub cols: usize,
    pub data: Vec<f64>,
}

impl Matrix {
    pub fn zeros(rows: usize, cols: usize) -> Matrix {
        Matrix { rows, cols, data: vec![0.0; rows * cols] }
    }

    pub fn identity(n: usize) -> Matrix {
        let mut m = Matrix::zeros(n, n);
        for i in 0..n {
            m.set(i, i, 1.0);
        }
        m
    }

    pub fn from_rows(rows: &[&[f64]]) -> Matrix {
        let cols = rows.first().map_or(0, |r| r.len());
        assert!(rows.iter().all(|r| r.len() == cols), "ragged matrix");
        Matrix { rows: rows.len(), cols, data: rows.iter().flat_map(|r| r.iter().copied()).collect() }
    }

    pub fn get(&self, i: usize, j: usize) -> f64 {
        self.data[i * self.cols + j]
    }

    pub fn set(&mut self, i: usize, j: usize, value: f64) {
        self.data[i * self.cols + j] = value;
    }

    pub fn scale(&self, factor: f64) -> Matrix {
        Matrix { rows: self.rows, cols: self.cols, data: self.data.iter().map(|x| x * factor).collect() }
    }

    pub fn add(&self, other: &Matrix) -> Matrix {
        assert_eq!((self.rows, self.cols), (other.rows, other.cols));
        Matrix { rows: self.rows, cols: self.cols, data: self.data.iter().zip(&other.data).map(|(a, b)| a + b).collect() }
    }

    pub fn mul(&self, other: &Matrix) -> Matrix {
        assert_eq!(self.cols, other.rows);
        let mut m = Matrix::zeros(self.rows, other.cols);
        for i in 0..self.rows {
            for k in 0..self.cols {
                let a = self.get(i, k);
                if a == 0.0 {
                    continue;
                }
                for j in 0..other.cols {
                    m.data[i * other.cols + j] += a * other.get(k, j);
                }
            }
        }
        m
    }

    pub fn apply(&self, v: &[f64]) -> Vec<f64> {
        assert_eq!(self.cols, v.len());
        (0..self.rows).map(|i| (0..self.cols).map(|j| self.get(i, j) * v[j]).sum()).collect()
    }

    pub fn trace(&self) -> f64 {
        (0..self.rows.min(self.cols)).map(|i| self.get(i, i)).sum()
    }

    pub fn norm1(&self) -> f64 {
        (0..self.cols).map(|j| (0..self.rows).map(|i| self.get(i, j).abs()).sum::<f64>()).fold(0.0, f64::max)
    }

    pub fn column(&self, j: usize) -> Vec<f64> {
        (0..self.rows).map(|i| self.get(i, j)).collect()
    }

    // Block of rows x cols whose top-left element is (row, col).
    pub fn block(&self, row: usize, col: usize, rows: usize, cols: usize) -> Matrix {
        let mut m = Matrix::zeros(rows, cols);
        for i in 0..rows {
            for j in 0..cols {
                m.set(i, j, self.get(row + i, col + j));
            }
        }
        m
    }
}

// ----------------------------------------------------------------------------
// Matrix exponential
// ----------------------------------------------------------------------------

const TAYLOR_TERMS: usize = 24;

// Scaling and squaring with a fixed-length Taylor series. The scaled norm is
// at most 0.5, so the series' remainder lies below 1e-30 of the result.
pub fn expm(a: &Matrix) -> Matrix {
    assert_eq!(a.rows, a.cols);
    let norm = a.norm1();
    let mut squarings = 0;
    while norm / f64::powi(2.0, squarings) > 0.5 {
        squarings += 1;
    }
    let scaled = a.scale(1.0 / f64::powi(2.0, squarings));
    let mut result = Matrix::identity(a.rows);
    let mut term = Matrix::identity(a.rows);
    for k in 1..=TAYLOR_TERMS {
        term = term.mul(&scaled).scale(1.0 / k as f64);
        result = result.add(&term);
    }
    for _ in 0..squarings {
        result = result.mul(&result);
    }
    result
}

// e^(A t) and the input integral Gamma(t) = int_0^t e^(A s) B ds, both from the
// exponential of the block matrix [[A, B], [0, 0]] t.
pub fn expm_with_input(a: &Matrix, b: &Matrix, t: f64) -> (Matrix, Matrix) {
    let n = a.rows;
    let m = b.cols;
    let mut augmented = Matrix::zeros(n + m, n + m);
    for i in 0..n {
        for j in 0..n {
            augmented.set(i, j, a.get(i, j) * t);
        }
        for j in 0..m {
            augmented.set(i, n + j, b.get(i, j) * t);
        }
    }
    let e = expm(&augmented);
    (e.block(0, 0, n, n), e.block(0, n, n, m))
}

// Coefficients p of det(I - A x) = 1 + p1 x + ... + pn x^n, by the
// Faddeev-LeVerrier recursion.
pub fn characteristic(a: &Matrix) -> Vec<f64> {
    let n = a.rows;
    let mut p = vec![1.0];
    let mut m = Matrix::zeros(n, n);
    for k in 1..=n {
        m = a.mul(&m).add(&Matrix::identity(n).scale(p[k - 1]));
        p.push(-a.mul(&m).trace() / k as f64);
    }
    p
}

// ----------------------------------------------------------------------------
// Least squares
// ----------------------------------------------------------------------------

// Solves min |A x - b| by Householder QR. Fails on a rank-deficient A.
pub fn least_squares(a: &Matrix, b: &[f64]) -> Result<Vec<f64>, String> {
    let (rows, cols) = (a.rows, a.cols);
    if rows < cols {
        return Err(format!("least squares: {} equations for {} unknowns", rows, cols));
    }
    let mut r = a.clone();
    let mut y = b.to_vec();
    let scale = a.data.iter().fold(0.0_f64, |m, x| m.max(x.abs()));
    for k in 0..cols {
        let norm = (k..rows).map(|i| r.get(i, k).powi(2)).sum::<f64>().sqrt();
        if norm <= 1e-12 * scale.max(1e-300) {
            return Err(format!("least squares: column {} is dependent on the others", k + 1));
        }
        let alpha = if r.get(k, k) > 0.0 { -norm } else { norm };
        let mut v: Vec<f64> = (k..rows).map(|i| r.get(i, k)).collect();
        v[0] -= alpha;
        let vnorm2: f64 = v.iter().map(|x| x * x).sum();
        for j in k..cols {
            let dot: f64 = (k..rows).map(|i| v[i - k] * r.get(i, j)).sum();
            for i in k..rows {
                let value = r.get(i, j) - 2.0 * dot / vnorm2 * v[i - k];
                r.set(i, j, value);
            }
        }
        let dot: f64 = (k..rows).map(|i| v[i - k] * y[i]).sum();
        for i in k..rows {
            y[i] -= 2.0 * dot / vnorm2 * v[i - k];
        }
    }
    let mut x = vec![0.0; cols];
    for k in (0..cols).rev() {
        let sum: f64 = (k + 1..cols).map(|j| r.get(k, j) * x[j]).sum();
        x[k] = (y[k] - sum) / r.get(k, k);
    }
    Ok(x)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn exponential_of_double_integrator_is_exact() {
        let a = Matrix::from_rows(&[&[0.0, 0.0], &[1.0, 0.0]]);
        assert_eq!(expm(&a), Matrix::from_rows(&[&[1.0, 0.0], &[1.0, 1.0]]));
    }

    #[test]
    fn exponential_of_rotation_matches_sine_and_cosine() {
        let w = 2.5;
        let a = Matrix::from_rows(&[&[0.0, w], &[-w, 0.0]]);
        let e = expm(&a);
        assert!((e.get(0, 0) - w.cos()).abs() < 1e-14);
        assert!((e.get(0, 1) - w.sin()).abs() < 1e-14);
        assert!((e.get(1, 0) + w.sin()).abs() < 1e-14);
    }

    #[test]
    fn input_integral_of_double_integrator() {
        // Gamma(1) = [1, 1/2] for x1' = u, x2' = x1
        let a = Matrix::from_rows(&[&[0.0, 0.0], &[1.0, 0.0]]);
        let b = Matrix::from_rows(&[&[1.0], &[0.0]]);
        let (phi, gamma) = expm_with_input(&a, &b, 1.0);
        assert_eq!(phi.get(1, 0), 1.0);
        assert_eq!(gamma.column(0), vec![1.0, 0.5]);
    }

    #[test]
    fn input_integral_of_first_order_lag() {
        // x' = -x + u over t = 0.7 gives Gamma = 1 - e^-0.7
        let a = Matrix::from_rows(&[&[-1.0]]);
        let b = Matrix::from_rows(&[&[1.0]]);
        let (phi, gamma) = expm_with_input(&a, &b, 0.7);
        assert!((phi.get(0, 0) - (-0.7_f64).exp()).abs() < 1e-15);
        assert!((gamma.get(0, 0) - (1.0 - (-0.7_f64).exp())).abs() < 1e-15);
    }

    #[test]
    fn characteristic_polynomial_of_unit_eigenvalues() {
        let phi = Matrix::from_rows(&[&[1.0, 0.0], &[1.0, 1.0]]);
        assert_eq!(characteristic(&phi), vec![1.0, -2.0, 1.0]);
    }

    #[test]
    fn least_squares_solves_consistent_overdetermined_system() {
        let a = Matrix::from_rows(&[&[1.0, 0.0], &[0.0, 2.0], &[1.0, 1.0]]);
        let x = least_squares(&a, &[3.0, 4.0, 5.0]).unwrap();
        assert!((x[0] - 3.0).abs() < 1e-14 && (x[1] - 2.0).abs() < 1e-14);
    }

    #[test]
    fn least_squares_refuses_dependent_columns() {
        let a = Matrix::from_rows(&[&[1.0, 2.0], &[2.0, 4.0], &[3.0, 6.0]]);
        assert!(least_squares(&a, &[1.0, 2.0, 3.0]).unwrap_err().contains("dependent"));
    }
}
