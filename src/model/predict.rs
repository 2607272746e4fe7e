// ---------------------------------------------------------------------------
// predict.rs    predicted impedance against ngspice, and the poles
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::Path;
use std::time::Instant;

use serde::Deserialize;

use crate::cell::InductorCore;
use crate::model::bench::{self, BenchBias, Y_HOLD_OHM};
use crate::model::network::{right_half_plane, roots_rad, Impedance, MosValues, Network, Terminals};
use crate::model::poly::Complex;
use crate::model::reference;
use crate::ngspice::{self, Run};
use crate::sizes::{read_text, InputError};
use crate::sizing::limits::Corner;

/// Largest relative difference of |Z| or of the phase from ngspice.
pub const MODEL_LIMIT: f64 = 0.15;

pub const OP_OUTPUT: &str = "op.txt";
pub const AC_OUTPUT: &str = "ac.txt";
pub const AC_POINTS_PER_DECADE: u32 = 20;

/// Factors on Rz for the study of where its zero keeps the poles left.
pub const RZ_STUDY: [f64; 5] = [0.5, 1.0, 2.0, 4.0, 8.0];

const DEVICES: [&str; 3] = ["xm1", "xm2", "xm3"];

/// Values read for each MOSFET: conductances, the intrinsic charge
/// derivatives with rows and columns in the order drain, gate, source,
/// bulk, then the overlap and junction capacitances.
const MOS_QUANTITIES: [&str; 24] = [
    "gm", "gds", "gmbs", "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb", "csd", "csg", "css", "csb", "cbd", "cbg",
    "cbs", "cbb", "cgso", "cgdo", "cgbo", "capbd", "capbs",
];

const PASSIVE_VECTORS: [&str; 3] =
    ["@c.xcore.xc1.c1[capacitance]", "@r.xcore.xrz.x0.rbody[resistance]", "@r.xcore.xrz.x0.rhead[resistance]"];

/// What the model includes and leaves out, as the report names it.
pub const INCLUDED: &str = "gm, gds, gmbs, the intrinsic charge matrix, the gate overlaps and the drain and source junctions of M1 to M3; C1; Rz as its head and body resistance; 100 MOhm holding Y";
pub const LEFT_OUT: &str = "the devices' body resistances, Rz's capacitance to the substrate, the junction leakage conductances; V2 is taken as exactly held";

fn vectors() -> Vec<String> {
    let mut names = Vec::new();
    for device in DEVICES {
        for quantity in MOS_QUANTITIES {
            names.push(format!("@m.xcore.{device}.msky130_fd_pr__nfet_01v8[{quantity}]"));
        }
    }
    names.extend(PASSIVE_VECTORS.iter().map(|name| name.to_string()));
    names
}

// ---------------------------------------------------------------------------
// Bench bias from the sizing file
// ---------------------------------------------------------------------------

#[derive(Deserialize)]
struct SizingFile {
    design: DesignEntry,
}

#[derive(Deserialize)]
struct DesignEntry {
    m1_current_ua: f64,
    m2_current_ua: f64,
    m3_current_ua: f64,
    level_shift_v: f64,
    y_v: f64,
}

/// The solved point that the sizing file keeps, as bench bias at a corner.
pub fn bench_bias(path: &Path, corner: &Corner) -> Result<BenchBias, InputError> {
    let text = read_text(path, "sizing file")?;
    let file: SizingFile = toml::from_str(&text).map_err(|error| InputError {
        path: path.to_path_buf(),
        line: error.span().map(|span| text[..span.start].matches('\n').count() + 1),
        message: format!("the [design] section: {}", error.message()),
    })?;
    let d = file.design;
    Ok(BenchBias {
        vdd: corner.vdd,
        m1: d.m1_current_ua * 1e-6,
        m3: d.m3_current_ua * 1e-6,
        m_current: (d.m2_current_ua - d.m1_current_ua) * 1e-6,
        level_shift: d.level_shift_v,
        vy: d.y_v,
    })
}

// ---------------------------------------------------------------------------
// Deck and its outputs
// ---------------------------------------------------------------------------

/// The op with every value the model reads, then the ac over the band,
/// with ngspice's own time before and after the ac.
pub fn deck(core: &InductorCore, bias: &BenchBias, corner: &Corner, library: &Path, band: (f64, f64)) -> String {
    let mut deck = bench::netlist(core, bias, library, &corner.process);
    let vectors = vectors();
    writeln!(deck, ".save v(v1) {}", vectors.join(" ")).unwrap();
    deck.push_str(&bench::control_start(corner.temp_c));
    writeln!(deck, "op").unwrap();
    writeln!(deck, "wrdata {OP_OUTPUT} {}", vectors.join(" ")).unwrap();
    writeln!(deck, "rusage time").unwrap();
    writeln!(deck, "ac dec {AC_POINTS_PER_DECADE} {:e} {:e}", band.0, band.1).unwrap();
    writeln!(deck, "rusage time").unwrap();
    writeln!(deck, "let zr = real(v(v1))").unwrap();
    writeln!(deck, "let zi = imag(v(v1))").unwrap();
    writeln!(deck, "wrdata {AC_OUTPUT} zr zi").unwrap();
    writeln!(deck, ".endc").unwrap();
    writeln!(deck, ".end").unwrap();
    deck
}

/// The op's values of the core.
#[derive(Clone, Debug, PartialEq)]
pub struct CoreOp {
    pub mos: [MosValues; 3],
    pub capacitance: f64,
    pub rz: f64,
}

fn mos_values(values: &[f64]) -> MosValues {
    let mut charge = [[0.0; 4]; 4];
    for (k, value) in values[3..19].iter().enumerate() {
        charge[k / 4][k % 4] = *value;
    }
    MosValues {
        gm: values[0],
        gds: values[1],
        gmbs: values[2],
        charge,
        cgso: values[19],
        cgdo: values[20],
        cgbo: values[21],
        capbd: values[22],
        capbs: values[23],
    }
}

pub fn read_op(path: &Path) -> Result<CoreOp, String> {
    let vectors = vectors();
    // an op has no sweep, so wrdata writes the plot's first saved vector,
    // V1, as the scale
    let mut names = vec!["v1"];
    names.extend(vectors.iter().map(String::as_str));
    let rows = ngspice::read_wrdata(path, &names).map_err(|error| error.to_string())?;
    let [row] = rows.as_slice() else {
        return Err(format!("{}: an op writes one row, and this file holds {}", path.display(), rows.len()));
    };
    let values = &row[1..];
    let n = MOS_QUANTITIES.len();
    let mos = [mos_values(&values[0..n]), mos_values(&values[n..2 * n]), mos_values(&values[2 * n..3 * n])];
    let (capacitance, rz) = (values[3 * n], values[3 * n + 1] + values[3 * n + 2]);
    if mos.iter().any(|m| !(m.gm > 0.0)) || !(capacitance > 0.0) || !(rz > 0.0) {
        return Err(format!("{}: a transconductance, C1 or Rz is not positive", path.display()));
    }
    Ok(CoreOp { mos, capacitance, rz })
}

/// Frequency, with Z as ngspice gave it.
pub fn read_ac(path: &Path) -> Result<Vec<(f64, Complex)>, String> {
    let rows = ngspice::read_wrdata(path, &["frequency", "zr", "zi"]).map_err(|error| error.to_string())?;
    if rows.len() < 2 {
        return Err(format!("{}: the ac holds {} points", path.display(), rows.len()));
    }
    Ok(rows.iter().map(|row| (row[0], Complex::new(row[1], row[2]))).collect())
}

/// ngspice's time for the ac alone: the difference of the two totals of
/// analysis time that `rusage time` printed around it.
pub fn read_ac_seconds(log: &Path) -> Result<f64, String> {
    let text = read_text(log, "log").map_err(|error| error.to_string())?;
    let totals: Vec<f64> = text
        .lines()
        .filter_map(|line| line.trim().strip_prefix("Total analysis time (seconds) ="))
        .map(|value| value.trim().parse::<f64>().map_err(|_| format!("{}: '{value}' is not a time", log.display())))
        .collect::<Result<_, _>>()?;
    match totals.as_slice() {
        [before, after] if after >= before => Ok(after - before),
        _ => Err(format!("{}: expected two analysis times around the ac, found {}", log.display(), totals.len())),
    }
}

// ---------------------------------------------------------------------------
// Network of the core
// ---------------------------------------------------------------------------

/// The core's small-signal network with V2 at ground and G2 joined to X
/// by the ideal level shift. With `rz_shorted`, C1 returns to V2 directly.
pub fn core_network(op: &CoreOp, rz_shorted: bool) -> Network {
    let names: &[&str] = if rz_shorted { &["v1", "x", "y"] } else { &["v1", "x", "y", "cb"] };
    let mut net = Network::new(names);
    let (v1, x, y, cb, v2) = (net.node("v1"), net.node("x"), net.node("y"), net.node("cb"), None);
    net.mosfet(Terminals { d: x, g: v1, s: v2, b: v2 }, &op.mos[0]);
    net.mosfet(Terminals { d: v2, g: x, s: y, b: y }, &op.mos[1]);
    net.mosfet(Terminals { d: v1, g: v2, s: y, b: y }, &op.mos[2]);
    if rz_shorted {
        net.capacitance(x, v2, op.capacitance);
    } else {
        net.capacitance(x, cb, op.capacitance);
        net.conductance(cb, v2, 1.0 / op.rz);
    }
    net.conductance(y, None, 1.0 / Y_HOLD_OHM);
    net
}

// ---------------------------------------------------------------------------
// Agreement
// ---------------------------------------------------------------------------

/// Relative differences of |Z| and of the phase at each frequency.
pub fn errors(predicted: impl Fn(f64) -> Complex, simulated: &[(f64, Complex)]) -> (Vec<(f64, f64)>, Vec<(f64, f64)>) {
    let mut magnitude = Vec::new();
    let mut phase = Vec::new();
    for (frequency, z) in simulated {
        let p = predicted(*frequency);
        magnitude.push((*frequency, p.norm() / z.norm() - 1.0));
        phase.push((*frequency, (p.arg_deg() - z.arg_deg()) / z.arg_deg().abs()));
    }
    (magnitude, phase)
}

/// The point of largest |error|; the first of equal ones is kept.
pub fn worst(errors: &[(f64, f64)]) -> Result<(f64, f64), String> {
    let mut chosen: Option<(f64, f64)> = None;
    for point in errors {
        if !point.1.is_finite() {
            return Err(format!("the error at {:e} Hz is not a number", point.0));
        }
        if chosen.is_none_or(|best| point.1.abs() > best.1.abs()) {
            chosen = Some(*point);
        }
    }
    chosen.ok_or_else(|| "no point to compare".to_string())
}

pub fn agrees(worst: (f64, f64)) -> bool {
    worst.1.abs() <= MODEL_LIMIT
}

// ---------------------------------------------------------------------------
// One corner
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct CornerReport {
    pub corner: Corner,
    pub impedance: Impedance,
    pub simulated: Vec<(f64, Complex)>,
    pub magnitude: (f64, f64),
    pub phase: (f64, f64),
    pub reference_magnitude: (f64, f64),
    pub reference_phase: (f64, f64),
    pub poles_open: Vec<Complex>,
    pub poles_held: Vec<Complex>,
    pub poles_open_rz_shorted: Vec<Complex>,
    pub poles_held_rz_shorted: Vec<Complex>,
    /// Rz over its drawn value, with the largest real part of the poles
    /// with V1 open, in rad/s.
    pub rz_study: Vec<(f64, f64)>,
    pub predict_seconds: f64,
    pub ac_seconds: f64,
}

impl CornerReport {
    pub fn agrees(&self) -> bool {
        agrees(self.magnitude) && agrees(self.phase)
    }

    pub fn stable(&self) -> bool {
        right_half_plane(&self.poles_open).is_empty() && right_half_plane(&self.poles_held).is_empty()
    }
}

pub fn run(core: &InductorCore, bias: &BenchBias, corner: &Corner, library: &Path, band: (f64, f64), folder: &Path) -> Run {
    Run {
        name: format!("predict_{}", corner.name),
        folder: folder.to_path_buf(),
        deck: deck(core, bias, corner, library, band),
        outputs: vec![OP_OUTPUT.into(), AC_OUTPUT.into()],
    }
}

/// Builds the model from a finished run and judges it against the run's ac.
pub fn judge(corner: &Corner, folder: &Path) -> Result<CornerReport, String> {
    let op = read_op(&folder.join(OP_OUTPUT))?;
    let simulated = read_ac(&folder.join(AC_OUTPUT))?;
    let ac_seconds = read_ac_seconds(&folder.join(ngspice::LOG))?;

    // the model's own work, timed against ngspice's ac of the same points
    let start = Instant::now();
    let impedance = core_network(&op, false).impedance(0)?;
    let predicted: Vec<Complex> = simulated.iter().map(|(f, _)| impedance.at(*f)).collect();
    let predict_seconds = start.elapsed().as_secs_f64();

    if predicted.iter().any(|z| !z.is_finite()) {
        return Err(format!("{}: the model's impedance is not finite in the band", corner.name));
    }
    let (magnitude, phase) = errors(|f| impedance.at(f), &simulated);
    let first_order = reference::Coefficients::from_op(&op);
    let (reference_magnitude, reference_phase) = errors(|f| first_order.at(f), &simulated);
    let shorted = core_network(&op, true).impedance(0)?;
    let mut rz_study = Vec::new();
    for factor in RZ_STUDY {
        let scaled = CoreOp { rz: op.rz * factor, ..op.clone() };
        let poles = roots_rad(&core_network(&scaled, false).impedance(0)?.denominator)?;
        rz_study.push((factor, poles.iter().map(|p| p.re).fold(f64::MIN, f64::max)));
    }
    Ok(CornerReport {
        corner: corner.clone(),
        magnitude: worst(&magnitude)?,
        phase: worst(&phase)?,
        reference_magnitude: worst(&reference_magnitude)?,
        reference_phase: worst(&reference_phase)?,
        poles_open: roots_rad(&impedance.denominator)?,
        poles_held: roots_rad(&impedance.numerator)?,
        poles_open_rz_shorted: roots_rad(&shorted.denominator)?,
        poles_held_rz_shorted: roots_rad(&shorted.numerator)?,
        rz_study,
        impedance,
        simulated,
        predict_seconds,
        ac_seconds,
    })
}

fn poles_line(poles: &[Complex]) -> String {
    // a real root keeps a round-off imaginary part, which is dropped
    let mut sorted: Vec<Complex> =
        poles.iter().map(|p| if p.im.abs() <= 1e-9 * p.norm() { Complex::new(p.re, 0.0) } else { *p }).collect();
    sorted.sort_by(|a, b| a.norm().total_cmp(&b.norm()).then(a.im.total_cmp(&b.im)));
    sorted
        .iter()
        .filter(|p| p.im >= 0.0)
        .map(|p| {
            let hz = 1.0 / (2.0 * std::f64::consts::PI);
            if p.im == 0.0 { format!("{:.4e}", p.re * hz) } else { format!("{:.4e} +- j{:.4e}", p.re * hz, p.im * hz) }
        })
        .collect::<Vec<_>>()
        .join(", ")
}

fn verdict(poles: &[Complex]) -> &'static str {
    if right_half_plane(poles).is_empty() { "all in the left half plane" } else { "RIGHT HALF PLANE" }
}

pub fn report(r: &CornerReport) -> String {
    let mut text = String::new();
    let c = &r.corner;
    writeln!(text, "corner {} ({} process, {} C, {} V, passives typical)", c.name, c.process, c.temp_c, c.vdd).unwrap();
    let (n, d) = r.impedance.coefficients_si();
    let list = |v: &[f64]| v.iter().map(|x| format!("{x:.4e}")).collect::<Vec<_>>().join(" ");
    writeln!(text, "  Z(s) = N(s) / D(s), coefficients from s^0 up").unwrap();
    writeln!(text, "    N: {}", list(&n)).unwrap();
    writeln!(text, "    D: {}", list(&d)).unwrap();
    writeln!(text, "  {:>10}  {:>10} {:>10}  {:>8} {:>8}", "f (Hz)", "|Z| sim", "|Z| model", "ph sim", "ph model").unwrap();
    for (f, z) in &r.simulated {
        let p = r.impedance.at(*f);
        writeln!(text, "  {f:>10.4e}  {:>10.3} {:>10.3}  {:>8.2} {:>8.2}", z.norm(), p.norm(), z.arg_deg(), p.arg_deg()).unwrap();
    }
    let line = |name: &str, worst: (f64, f64), gate: bool| {
        let mark = if !gate { "" } else if agrees(worst) { "  agrees" } else { "  MISS" };
        format!("  largest {name} error {:+.2} % at {:.3e} Hz (limit {} %){mark}", 100.0 * worst.1, worst.0, 100.0 * MODEL_LIMIT)
    };
    writeln!(text, "{}", line("|Z|", r.magnitude, true)).unwrap();
    writeln!(text, "{}", line("phase", r.phase, true)).unwrap();
    writeln!(text, "  first-order form (2.5), gating nothing:").unwrap();
    writeln!(text, "  {}", line("|Z|", r.reference_magnitude, false).trim_start()).unwrap();
    writeln!(text, "  {}", line("phase", r.reference_phase, false).trim_start()).unwrap();
    writeln!(text, "  poles (Hz) with V1 open: {}: {}", verdict(&r.poles_open), poles_line(&r.poles_open)).unwrap();
    writeln!(text, "  poles (Hz) with V1 held: {}: {}", verdict(&r.poles_held), poles_line(&r.poles_held)).unwrap();
    writeln!(text, "  study, Rz shorted, gating nothing:").unwrap();
    writeln!(text, "    V1 open: {}: {}", verdict(&r.poles_open_rz_shorted), poles_line(&r.poles_open_rz_shorted)).unwrap();
    writeln!(text, "    V1 held: {}: {}", verdict(&r.poles_held_rz_shorted), poles_line(&r.poles_held_rz_shorted)).unwrap();
    let study: Vec<String> = r
        .rz_study
        .iter()
        .map(|(factor, re)| format!("x{factor}: {:+.3e} Hz", re / (2.0 * std::f64::consts::PI)))
        .collect();
    writeln!(text, "    largest real part with V1 open, Rz scaled: {}", study.join(", ")).unwrap();
    writeln!(
        text,
        "  model {:.1} us against ngspice's ac {:.1} us for the same {} points, a ratio of {:.3}",
        r.predict_seconds * 1e6,
        r.ac_seconds * 1e6,
        r.simulated.len(),
        r.predict_seconds / r.ac_seconds
    )
    .unwrap();
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(case: &str) -> std::path::PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/unit/predict").join(case);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// An op file as the deck writes it, every value `value`.
    fn op_text(value: &str) -> String {
        let names = vectors();
        let values = vec![value; names.len()];
        format!(" v1 {}\n 1.49 {}\n", names.join(" "), values.join(" "))
    }

    #[test]
    fn an_op_file_is_read_or_refused() {
        let dir = folder("op");
        let path = dir.join(OP_OUTPUT);
        std::fs::write(&path, op_text("1e-3")).unwrap();
        let op = read_op(&path).unwrap();
        assert_eq!(op.mos[2].capbs, 1e-3);
        assert_eq!(op.rz, 2e-3);

        // a missing value, a garbled one, a stray line, a missing vector
        let text = op_text("1e-3");
        std::fs::write(&path, text.replacen(" 1e-3", "", 1)).unwrap();
        assert!(read_op(&path).is_err());
        std::fs::write(&path, text.replacen("1e-3", "1x-3", 1)).unwrap();
        assert!(read_op(&path).unwrap_err().contains(":2:"));
        std::fs::write(&path, format!("{text}Error: no such vector\n")).unwrap();
        assert!(read_op(&path).is_err());
        std::fs::write(&path, text.replacen("[capbs]", "[capbx]", 1)).unwrap();
        assert!(read_op(&path).is_err());
        std::fs::write(&path, op_text("0")).unwrap();
        assert!(read_op(&path).unwrap_err().contains("not positive"));
        let _ = std::fs::remove_file(&path);
        assert!(read_op(&path).is_err());
    }

    #[test]
    fn an_ac_file_and_its_time_are_read_or_refused() {
        let dir = folder("ac");
        let path = dir.join(AC_OUTPUT);
        std::fs::write(&path, " frequency zr zi\n 1e6 6.2 30.8\n 1e7 5.0 331.0\n").unwrap();
        assert_eq!(read_ac(&path).unwrap().len(), 2);
        std::fs::write(&path, " frequency zr zi\n 1e6 6.2 30.8\n").unwrap();
        assert!(read_ac(&path).is_err());
        std::fs::write(&path, " frequency zr\n 1e6 6.2\n 1e7 5.0\n").unwrap();
        assert!(read_ac(&path).is_err());

        let log = dir.join("run.log");
        std::fs::write(&log, "Total analysis time (seconds) = 0.003\nTotal analysis time (seconds) = 0.007\n").unwrap();
        assert!((read_ac_seconds(&log).unwrap() - 0.004).abs() < 1e-12);
        std::fs::write(&log, "Total analysis time (seconds) = 0.003\n").unwrap();
        assert!(read_ac_seconds(&log).is_err());
        std::fs::write(&log, "Total analysis time (seconds) = 0.003\nTotal analysis time (seconds) = fast\n").unwrap();
        assert!(read_ac_seconds(&log).is_err());
    }

    #[test]
    fn a_sizing_file_without_its_point_is_refused() {
        let dir = folder("sizing");
        let path = dir.join("inductor_core.toml");
        let corner = Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp_c: 27,
            res: crate::characterize::table::PassiveCorner::Typical,
            cap: crate::characterize::table::PassiveCorner::Typical,
        };
        let point = "[design]\nm1_current_ua = 50\nm2_current_ua = 55\nm3_current_ua = 50\nlevel_shift_v = 0.45\ny_v = 0.3\n";
        std::fs::write(&path, point).unwrap();
        let bias = bench_bias(&path, &corner).unwrap();
        assert!((bias.m_current - 5e-6).abs() < 1e-15);
        std::fs::write(&path, point.replace("y_v = 0.3\n", "")).unwrap();
        assert!(bench_bias(&path, &corner).unwrap_err().message.contains("y_v"));
    }

    fn curve(errors: &[f64]) -> Vec<(f64, f64)> {
        errors.iter().enumerate().map(|(k, e)| (1e6 * (k + 1) as f64, *e)).collect()
    }

    #[test]
    fn the_limit_is_fifteen_percent() {
        assert!(!agrees(worst(&curve(&[0.01, 0.151, -0.02])).unwrap()));
        assert!(agrees(worst(&curve(&[0.01, 0.149, -0.02])).unwrap()));
        assert!(!agrees(worst(&curve(&[0.01, -0.151])).unwrap()));
    }

    #[test]
    fn the_worst_point_is_found_in_either_order() {
        let a = (1e6, 0.05);
        let b = (3e6, -0.12);
        assert_eq!(worst(&[a, b]).unwrap(), b);
        assert_eq!(worst(&[b, a]).unwrap(), b);
        assert!(worst(&[]).is_err());
        assert!(worst(&[(1e6, f64::NAN)]).is_err());
    }

    #[test]
    fn errors_are_relative_to_ngspice() {
        let simulated = vec![(1e6, Complex::new(0.0, 100.0))];
        let (magnitude, phase) = errors(|_| Complex::new(0.0, 115.1), &simulated);
        assert!((magnitude[0].1 - 0.151).abs() < 1e-12);
        assert!(phase[0].1.abs() < 1e-12);
        let angle = 90.0f64 * 0.849;
        let rotated = Complex::new(100.0 * angle.to_radians().cos(), 100.0 * angle.to_radians().sin());
        let (_, phase) = errors(|_| rotated, &simulated);
        assert!(!agrees(worst(&phase).unwrap()));
    }
}
