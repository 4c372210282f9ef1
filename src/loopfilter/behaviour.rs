// ============================================================================
// behaviour.rs -- ideal discrete-time run of the loop
// ============================================================================

use super::coefficients::Coefficients;
use super::matrix::{expm_with_input, Matrix};
use crate::banner::banner;
use crate::spec::Spec;
use std::f64::consts::PI;

// ----------------------------------------------------------------------------
// Quantizers
// ----------------------------------------------------------------------------

// Mid-tread quantizer of full scale +-1 with `levels` levels and `extra`
// levels beyond full scale, split evenly between the two ends.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Quantizer {
    pub step: f64,
    pub top: i64,
}

impl Quantizer {
    pub fn new(levels: u32, extra: u32) -> Quantizer {
        Quantizer { step: 2.0 / (levels - 1) as f64, top: ((levels - 1) / 2 + extra / 2) as i64 }
    }

    pub fn apply(&self, x: f64) -> f64 {
        ((x / self.step).round() as i64).clamp(-self.top, self.top) as f64 * self.step
    }
}

// Digital requantizer with error feedback: v = r + HT e, HT = (1 - z^-1)^order.
#[derive(Clone, Debug)]
pub struct Requantizer {
    quantizer: Quantizer,
    feedback: Vec<f64>,
    history: Vec<f64>,
}

impl Requantizer {
    pub fn new(quantizer: Quantizer, order: usize) -> Requantizer {
        // HT - 1 without its z^0 term: first order -1, second order -2, +1
        let ht = super::poly::Poly::difference(order);
        Requantizer { quantizer, feedback: ht.0[1..].to_vec(), history: vec![0.0; order] }
    }

    // Returns the word and its truncation error e[n].
    pub fn apply(&mut self, r: f64) -> (f64, f64) {
        let shaped: f64 = self.feedback.iter().zip(&self.history).map(|(h, e)| h * e).sum();
        let input = r + shaped;
        let word = self.quantizer.apply(input);
        let error = word - input;
        self.history.rotate_right(1);
        if let Some(first) = self.history.first_mut() {
            *first = error;
        }
        (word, error)
    }
}

// ----------------------------------------------------------------------------
// Peaks
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Peak {
    pub value: f64,
    pub sample: usize,
}

impl Peak {
    // Keeps the first of equal magnitudes.
    pub fn update(&mut self, x: f64, sample: usize) {
        if x.abs() > self.value {
            self.value = x.abs();
            self.sample = sample;
        }
    }
}

// ----------------------------------------------------------------------------
// Spectrum
// ----------------------------------------------------------------------------

// In-place radix-2 FFT; the length must be a power of two.
pub fn fft(re: &mut [f64], im: &mut [f64]) {
    let n = re.len();
    assert!(n.is_power_of_two() && im.len() == n);
    let mut j = 0;
    for i in 1..n {
        let mut bit = n >> 1;
        while j & bit != 0 {
            j ^= bit;
            bit >>= 1;
        }
        j |= bit;
        if i < j {
            re.swap(i, j);
            im.swap(i, j);
        }
    }
    let mut length = 2;
    while length <= n {
        let angle = -2.0 * PI / length as f64;
        for start in (0..n).step_by(length) {
            for k in 0..length / 2 {
                let (ws, wc) = (angle * k as f64).sin_cos();
                let (a, b) = (start + k, start + k + length / 2);
                let tr = re[b] * wc - im[b] * ws;
                let ti = re[b] * ws + im[b] * wc;
                re[b] = re[a] - tr;
                im[b] = im[a] - ti;
                re[a] += tr;
                im[a] += ti;
            }
        }
        length <<= 1;
    }
}

// Signal over in-band noise through a Hann window. The shaped noise is not
// periodic in the record even where the sine is, and a rectangular window
// turns that edge step into a white floor (2 dB at some amplitudes), so the
// window stays. The signal takes bins k-1 to k+1, the noise bins 2 to
// n / (2 OSR) less those three.
pub fn sqnr_db(record: &[f64], signal_bin: usize, osr: u32) -> Result<f64, String> {
    let n = record.len();
    let band = n / (2 * osr as usize);
    if signal_bin < 3 || signal_bin + 1 > band {
        return Err(format!("signal bin {} lies outside bins 3 to {} of the band", signal_bin, band - 1));
    }
    let mut re: Vec<f64> = record.iter().enumerate().map(|(i, x)| x * (0.5 - 0.5 * (2.0 * PI * i as f64 / n as f64).cos())).collect();
    let mut im = vec![0.0; n];
    fft(&mut re, &mut im);
    let power = |k: usize| re[k] * re[k] + im[k] * im[k];
    let is_signal = |k: usize| k + 1 >= signal_bin && k <= signal_bin + 1;
    let signal: f64 = (signal_bin - 1..=signal_bin + 1).map(power).sum();
    let noise: f64 = (2..=band).filter(|k| !is_signal(*k)).map(power).sum();
    if !(noise > 0.0 && signal > 0.0) {
        return Err(format!("in-band signal {:e} or noise {:e} is not positive", signal, noise));
    }
    Ok(10.0 * (signal / noise).log10())
}

// Ideal second-order SQNR of a quantizer of `levels` levels at a sine of
// amplitude a: (a^2 / 2) / (delta^2 / 12 pi^4 / (5 OSR^5)).
pub fn ideal_sqnr_db(levels: u32, osr: u32, amplitude: f64) -> f64 {
    let delta = 2.0 / (levels - 1) as f64;
    let noise = delta * delta / 12.0 * PI.powi(4) / (5.0 * (osr as f64).powi(5));
    10.0 * (amplitude * amplitude / 2.0 / noise).log10()
}

// ----------------------------------------------------------------------------
// Loop run
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Outcome {
    pub amplitude_dbfs: f64,
    pub signal_hz: f64,
    pub x1: Peak,
    pub x2: Peak,
    pub y: Peak,
    pub sqnr_db: f64,
    pub ideal_sqnr_db: f64,
}

pub fn signal_bin(spec: &Spec) -> usize {
    let n = spec.behaviour.samples as f64;
    let bin = (spec.behaviour.signal_fraction * spec.band_hz / spec.fs_hz * n).round() as usize;
    bin | 1
}

// Integrator states x1, x2 and the sine (sin, cos) over one substep. The DAC
// words stay constant over each cycle, NRZ, one loop delay late.
struct Plant {
    phi: Matrix,
    gamma: Matrix,
    substeps: usize,
}

// Per-cycle record: x1 and the words v1, v2, v3 at each sample.
#[derive(Clone, Debug, Default)]
pub struct Trace {
    pub x1: Vec<f64>,
    pub words: Vec<[f64; 3]>,
}

pub fn run(spec: &Spec, c: &Coefficients, amplitude_dbfs: f64) -> Result<Outcome, String> {
    simulate(spec, c, amplitude_dbfs, None)
}

pub fn simulate(spec: &Spec, c: &Coefficients, amplitude_dbfs: f64, mut trace: Option<&mut Trace>) -> Result<Outcome, String> {
    let delay = spec.loop_delay_cycles as usize;
    if delay == 0 {
        return Err("the behavioural run needs one or more cycles of loop delay".to_string());
    }
    if c.a3.abs() < 1e-12 {
        return Err(format!("a3 = {} leaves HTC2 = beta / a3 undefined", c.a3));
    }
    let htc2 = c.beta / c.a3;
    let b = &spec.behaviour;
    let n = b.samples;
    let bin = signal_bin(spec);
    let omega = 2.0 * PI * bin as f64 / n as f64;
    let amplitude = 10f64.powf(amplitude_dbfs / 20.0);

    let mut a = Matrix::zeros(4, 4);
    a.set(0, 2, spec.c1 * spec.b1 * amplitude);
    a.set(1, 0, spec.c2);
    a.set(2, 3, omega);
    a.set(3, 2, -omega);
    let inputs = Matrix::from_rows(&[&[-spec.c1 * spec.a1, 0.0], &[0.0, -spec.c2 * c.a2], &[0.0, 0.0], &[0.0, 0.0]]);
    let (phi, gamma) = expm_with_input(&a, &inputs, 1.0 / b.substeps as f64);
    let plant = Plant { phi, gamma, substeps: b.substeps };

    let quantizer = Quantizer::new(spec.quantizer_levels, 0);
    let mut d1 = Requantizer::new(Quantizer::new(spec.dac1_levels, 0), 2);
    let mut d2 = Requantizer::new(Quantizer::new(spec.dac2_levels, spec.dac2_extra_levels), 1);
    let mut d3 = Requantizer::new(Quantizer::new(spec.dac3_levels, spec.dac3_extra_levels), 1);

    let total = b.settle_samples + n;
    let mut words = vec![[0.0f64; 3]; total];
    let mut correction = vec![0.0f64; total];
    let mut e1 = [0.0f64; 3];
    let mut e3_last = 0.0;
    let mut e2_last = 0.0;
    let mut state = [0.0f64; 4];
    let mut record = Vec::with_capacity(n);
    let mut outcome = Outcome {
        amplitude_dbfs,
        signal_hz: bin as f64 / n as f64 * spec.fs_hz,
        x1: Peak::default(),
        x2: Peak::default(),
        y: Peak::default(),
        sqnr_db: 0.0,
        ideal_sqnr_db: ideal_sqnr_db(spec.quantizer_levels, spec.osr, amplitude * spec.b1 / spec.a1),
    };

    for k in 0..total {
        let counted = k >= b.settle_samples;
        state[2] = (omega * k as f64).sin();
        state[3] = (omega * k as f64).cos();
        let late = k.checked_sub(delay);

        // Quantizer input with the direct DAC3 branch and the loop-delay path
        let mut y = (1.0 + c.d2) * state[1];
        if let Some(m) = late {
            y += -c.a3 * words[m][2] + correction[m];
        }
        let v = quantizer.apply(y);

        // D1 into DAC1, HTC1 into the DAC2 path
        let (v1, error1) = d1.apply(v);
        e1 = [error1, e1[0], e1[1]];
        let htc1_e1: f64 = c.htc1.0.iter().zip(&e1).map(|(h, e)| h * e).sum();
        let (v2, error2) = d2.apply(v - htc1_e1);

        // HTC2 = beta / a3 z^-1 into the DAC3 path
        let (v3, error3) = d3.apply(v - htc2 * e2_last);
        e2_last = error2;
        correction[k] = c.htc3.coefficient(0) * error3 + c.htc3.coefficient(1) * e3_last;
        e3_last = error3;
        words[k] = [v1, v2, v3];
        if let Some(t) = trace.as_mut() {
            t.x1.push(state[0]);
            t.words.push(words[k]);
        }

        if counted {
            record.push(v);
            outcome.y.update(y, k);
        }

        // Integrators over the cycle
        let applied = late.map_or([0.0, 0.0], |m| [words[m][0], words[m][1]]);
        for _ in 0..plant.substeps {
            let mut next = plant.phi.apply(&state);
            for (i, x) in next.iter_mut().enumerate() {
                *x += plant.gamma.get(i, 0) * applied[0] + plant.gamma.get(i, 1) * applied[1];
            }
            state = [next[0], next[1], next[2], next[3]];
            if counted {
                outcome.x1.update(state[0], k);
                outcome.x2.update(state[1], k);
            }
        }
        if !state.iter().all(|x| x.is_finite()) {
            return Err(format!("the loop state is not finite at sample {}", k));
        }
    }
    outcome.sqnr_db = sqnr_db(&record, bin, spec.osr)?;
    Ok(outcome)
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

pub fn per_side_v(spec: &Spec, x1_peak: f64) -> f64 {
    x1_peak * spec.v_fs_v / 2.0
}

pub fn table(spec: &Spec, outcomes: &[Outcome]) -> String {
    let mut s = format!(
        "behavioural loop of {}: {} samples, sine at {:.1} kHz, peaks in full scale\n",
        spec.origin,
        spec.behaviour.samples,
        outcomes.first().map_or(0.0, |o| o.signal_hz / 1e3)
    );
    s += &format!(
        "  {:>6} {:>8} {:>8} {:>8} {:>11} {:>10} {:>10}\n",
        "dBFS", "x1", "x2", "y", "x1/side V", "SQNR dB", "ideal dB"
    );
    for o in outcomes {
        s += &format!(
            "  {:>6.1} {:>8.3} {:>8.3} {:>8.3} {:>11.3} {:>10.1} {:>10.1}\n",
            o.amplitude_dbfs,
            o.x1.value,
            o.x2.value,
            o.y.value,
            per_side_v(spec, o.x1.value),
            o.sqnr_db,
            o.ideal_sqnr_db
        );
    }
    s
}

// Integrator 1's largest peak against the per-side swing; a miss names the c1
// that would meet it, because x1 scales with c1 while the loop stays the same.
pub fn swing_verdict(spec: &Spec, outcomes: &[Outcome]) -> Result<(), String> {
    let worst = outcomes
        .iter()
        .fold(None::<&Outcome>, |w, o| match w {
            Some(best) if best.x1.value >= o.x1.value => Some(best),
            _ => Some(o),
        })
        .ok_or("no behavioural run to judge")?;
    let side = per_side_v(spec, worst.x1.value);
    if side <= spec.swing_per_side_v {
        println!(
            "swing: c1 = {} keeps integrator 1 within +-{} V per side (+-{:.3} V at {} dBFS)",
            spec.c1, spec.swing_per_side_v, side, worst.amplitude_dbfs
        );
        Ok(())
    } else {
        Err(format!(
            "swing: c1 = {} drives integrator 1 to +-{:.3} V per side at {} dBFS, above +-{} V; c1 = {:.3} would meet it",
            spec.c1,
            side,
            worst.amplitude_dbfs,
            spec.swing_per_side_v,
            spec.c1 * spec.swing_per_side_v / side
        ))
    }
}

pub fn to_toml(spec: &Spec, outcomes: &[Outcome]) -> String {
    let mut s = banner("#", "loop.toml -- behavioural loop run", &spec.origin);
    s += &format!("\nspec = \"{}\"\nsamples = {}\nsignal_hz = {:?}\n", spec.origin, spec.behaviour.samples, outcomes.first().map_or(0.0, |o| o.signal_hz));
    for o in outcomes {
        s += "\n[[run]]\n";
        s += &format!("amplitude_dbfs = {:?}\n", o.amplitude_dbfs);
        s += &format!("x1_peak_fs     = {:?}\n", o.x1.value);
        s += &format!("x2_peak_fs     = {:?}\n", o.x2.value);
        s += &format!("y_peak_fs      = {:?}\n", o.y.value);
        s += &format!("x1_per_side_v  = {:?}\n", per_side_v(spec, o.x1.value));
        s += &format!("sqnr_db        = {:?}\n", o.sqnr_db);
        s += &format!("ideal_sqnr_db  = {:?}\n", o.ideal_sqnr_db);
    }
    s
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn quantizer_levels_and_clipping() {
        let q = Quantizer::new(33, 0);
        assert_eq!(q.step, 1.0 / 16.0);
        assert_eq!(q.apply(0.03), 0.0);
        assert_eq!(q.apply(0.04), 0.0625);
        assert_eq!(q.apply(1.7), 1.0);
        assert_eq!(q.apply(-1.7), -1.0);
        let dac2 = Quantizer::new(9, 4);
        assert_eq!((dac2.step, dac2.top), (0.25, 6));
        assert_eq!(dac2.apply(2.0), 1.5);
        assert_eq!(Quantizer::new(3, 0).apply(0.6), 1.0);
    }

    #[test]
    fn second_order_requantizer_shapes_its_error() {
        // v - r = e[n] - 2 e[n-1] + e[n-2]
        let mut d = Requantizer::new(Quantizer::new(3, 0), 2);
        let inputs = [0.3, -0.2, 0.45, 0.1, -0.4, 0.05];
        let mut errors = Vec::new();
        for (k, r) in inputs.iter().enumerate() {
            let (v, e) = d.apply(*r);
            errors.push(e);
            let shaped = e - 2.0 * if k >= 1 { errors[k - 1] } else { 0.0 } + if k >= 2 { errors[k - 2] } else { 0.0 };
            assert!((v - r - shaped).abs() < 1e-15);
        }
    }

    #[test]
    fn peak_picks_the_larger_magnitude_in_either_order() {
        let mut p = Peak::default();
        p.update(0.5, 0);
        p.update(-0.9, 1);
        assert_eq!(p, Peak { value: 0.9, sample: 1 });
        let mut p = Peak::default();
        p.update(-0.9, 0);
        p.update(0.5, 1);
        assert_eq!(p, Peak { value: 0.9, sample: 0 });
    }

    #[test]
    fn fft_of_a_coherent_sine() {
        let n = 64;
        let mut re: Vec<f64> = (0..n).map(|k| (2.0 * PI * 5.0 * k as f64 / n as f64).sin()).collect();
        let mut im = vec![0.0; n];
        fft(&mut re, &mut im);
        assert!((im[5] + n as f64 / 2.0).abs() < 1e-12);
        assert!(re.iter().zip(&im).enumerate().filter(|(k, _)| *k != 5 && *k != n - 5).all(|(_, (r, i))| r.abs() < 1e-12 && i.abs() < 1e-12));
    }

    #[test]
    fn sqnr_of_sine_and_known_noise() {
        // noise of 0.01 at bin 4 and 0.02 at bin 24 against a unit sine at bin 12, both orders
        let n = 256;
        let tone = |k: f64, a: f64| (0..n).map(move |i| a * (2.0 * PI * k * i as f64 / n as f64).cos());
        let record: Vec<f64> = tone(12.0, 1.0).zip(tone(4.0, 0.01)).zip(tone(24.0, 0.02)).map(|((a, b), c)| a + b + c).collect();
        let expected = 10.0 * (1.0 / (0.01f64.powi(2) + 0.02f64.powi(2))).log10();
        assert!((sqnr_db(&record, 12, 4).unwrap() - expected).abs() < 1e-9);
        let swapped: Vec<f64> = tone(12.0, 1.0).zip(tone(4.0, 0.02)).zip(tone(24.0, 0.01)).map(|((a, b), c)| a + b + c).collect();
        assert!((sqnr_db(&swapped, 12, 4).unwrap() - expected).abs() < 1e-9);
    }

    #[test]
    fn sqnr_counts_noise_just_inside_and_outside_the_band() {
        // band of 32 bins: a tone at bin 32 counts, at bin 34 does not
        let n = 256;
        let tone = |k: f64, a: f64| (0..n).map(move |i| a * (2.0 * PI * k * i as f64 / n as f64).cos());
        let inside: Vec<f64> = tone(12.0, 1.0).zip(tone(32.0, 0.01)).map(|(a, b)| a + b).collect();
        let outside: Vec<f64> = tone(12.0, 1.0).zip(tone(34.0, 0.01)).zip(tone(4.0, 1e-4)).map(|((a, b), c)| a + b + c).collect();
        let inside_db = sqnr_db(&inside, 12, 4).unwrap();
        assert!(inside_db < 45.0, "{}", inside_db);
        assert!(sqnr_db(&outside, 12, 4).unwrap() > 75.0);
    }

    #[test]
    fn sqnr_refuses_signal_outside_the_band_and_silence() {
        let record = vec![0.0; 256];
        assert!(sqnr_db(&record, 40, 4).is_err());
        assert!(sqnr_db(&record, 2, 4).is_err());
        assert!(sqnr_db(&record, 12, 4).is_err());
    }

    fn reference() -> (Spec, Coefficients) {
        let spec = crate::spec::parse(include_str!("../../specs/reference.toml"), "specs/reference.toml").unwrap();
        let c = super::super::coefficients::derive(&spec).unwrap();
        (spec, c)
    }

    #[test]
    fn sqnr_at_minus_3_dbfs_matches_the_ideal_formula() {
        let (spec, c) = reference();
        let o = run(&spec, &c, -3.0).unwrap();
        assert!((o.sqnr_db - o.ideal_sqnr_db).abs() < 1.0, "{} against {}", o.sqnr_db, o.ideal_sqnr_db);
    }

    #[test]
    fn truncation_error_of_dac1_is_cancelled() {
        // a 33-level DAC1 leaves nothing to cancel; the three-level one must reach the same SQNR
        let (mut spec, c) = reference();
        let three = run(&spec, &c, -6.0).unwrap();
        spec.dac1_levels = 33;
        let fine = run(&spec, &c, -6.0).unwrap();
        assert!((three.sqnr_db - fine.sqnr_db).abs() < 0.5, "{} against {}", three.sqnr_db, fine.sqnr_db);
        assert!(three.x1.value > fine.x1.value);
    }

    #[test]
    fn without_htc1_the_truncation_error_reaches_the_output() {
        let (spec, mut c) = reference();
        let with = run(&spec, &c, -6.0).unwrap();
        c.htc1 = crate::loopfilter::poly::Poly::constant(0.0);
        let without = run(&spec, &c, -6.0).unwrap();
        assert!(without.sqnr_db < with.sqnr_db - 10.0, "{} against {}", without.sqnr_db, with.sqnr_db);
    }

    #[test]
    fn x1_follows_its_closed_form() {
        // x1(n) = c1 (b1 A (1 - cos w n) / w - a1 sum of v1 over the cycles already applied)
        let (spec, c) = reference();
        let mut trace = Trace::default();
        let o = simulate(&spec, &c, -3.0, Some(&mut trace)).unwrap();
        let amplitude = 10f64.powf(-3.0 / 20.0);
        let w = 2.0 * PI * signal_bin(&spec) as f64 / spec.behaviour.samples as f64;
        let mut fed = 0.0;
        let mut worst: f64 = 0.0;
        for (n, x1) in trace.x1.iter().enumerate() {
            if n >= 2 {
                fed += trace.words[n - 2][0];
            }
            let expected = spec.c1 * (spec.b1 * amplitude * (1.0 - (w * n as f64).cos()) / w - spec.a1 * fed);
            worst = worst.max((x1 - expected).abs());
        }
        assert!(worst < 1e-9, "{}", worst);
        let sampled = trace.x1[spec.behaviour.settle_samples..].iter().fold(0.0_f64, |m, x| m.max(x.abs()));
        assert!(o.x1.value >= sampled && o.x1.value < 1.1 * sampled, "{} against {}", o.x1.value, sampled);
    }

    #[test]
    fn reference_swing_at_full_scale() {
        let (spec, c) = reference();
        let outcomes: Vec<Outcome> = [-3.0, 0.0].iter().map(|a| run(&spec, &c, *a).unwrap()).collect();
        assert!(outcomes[1].x1.value > outcomes[0].x1.value);
        assert!(outcomes[1].x1.value < 1.2);
        assert!(swing_verdict(&spec, &outcomes).is_ok());
    }

    fn outcome(dbfs: f64, x1: f64) -> Outcome {
        Outcome {
            amplitude_dbfs: dbfs,
            signal_hz: 0.0,
            x1: Peak { value: x1, sample: 0 },
            x2: Peak::default(),
            y: Peak::default(),
                sqnr_db: 0.0,
            ideal_sqnr_db: 0.0,
        }
    }

    #[test]
    fn swing_verdict_limits_and_order() {
        // 0.09 V per side at V_FS 0.15 V is x1 = 1.2
        let (spec, _) = reference();
        assert!(swing_verdict(&spec, &[outcome(-3.0, 1.0), outcome(0.0, 1.1999)]).is_ok());
        let error = swing_verdict(&spec, &[outcome(-3.0, 1.0), outcome(0.0, 1.2001)]).unwrap_err();
        assert!(error.contains("at 0 dBFS"), "{}", error);
        let error = swing_verdict(&spec, &[outcome(0.0, 1.2001), outcome(-3.0, 1.0)]).unwrap_err();
        assert!(error.contains("at 0 dBFS"), "{}", error);
        assert!(swing_verdict(&spec, &[]).is_err());
    }

    #[test]
    fn run_refuses_no_delay_and_zero_a3() {
        let (mut spec, mut c) = reference();
        c.a3 = 0.0;
        assert!(run(&spec, &c, -3.0).unwrap_err().contains("HTC2"));
        spec.loop_delay_cycles = 0;
        assert!(run(&spec, &c, -3.0).is_err());
    }

    #[test]
    fn ideal_formula_at_a_known_point() {
        // 33 levels, OSR 16, -3 dBFS: 0.2506 / (3.2552e-4 * 1.8580e-5)
        let power = 10f64.powf(-3.0 / 10.0) / 2.0;
        let expected = 10.0 * (power / ((1.0 / 256.0) / 12.0 * PI.powi(4) / (5.0 * 16f64.powi(5)))).log10();
        assert!((ideal_sqnr_db(33, 16, 10f64.powf(-3.0 / 20.0)) - expected).abs() < 1e-6);
        assert!((expected - 76.2).abs() < 0.1);
    }
}
