// ---------------------------------------------------------------------------
// block.rs    hand checks of active_inductor against ngspice at tt, 27 C
// ---------------------------------------------------------------------------

use std::f64::consts::PI;
use std::fmt::Write as _;

use spoolsizer::characterize::{library_path, Library};
use spoolsizer::ngspice::{self, Run};

mod common;
use common::{fresh_folder, project};

/// Values that the deck writes, in order, after its scale.
const NAMES: [&str; 17] = [
    "gm1", "gm2", "gm3", "gds1", "gdsx", "cgd1", "cgd2", "cgg2", "cgdx", "cbd1", "cbdx", "cggd", "c1", "cb", "trim5", "l5", "ph1",
];

/// The committed block at tt and 27 C with the nominal trim code 32, as the
/// ac bench holds it: N on an ideal copy of VCM, P there at DC through 1 kH
/// and 1 A ac into P. It writes the op's values of core A and its X source,
/// the MIM values, Im(Z) / w at 5 MHz and the phase of Z at 1 MHz.
fn deck() -> String {
    let library = library_path(Library::Combined).unwrap();
    let cells = project("cells/active_inductor.spice");
    let mut deck = String::new();
    writeln!(deck, "* active_inductor at tt, 27 C, trim code 32").unwrap();
    writeln!(deck, ".lib {} tt", library.display()).unwrap();
    writeln!(deck, ".include {}", cells.display()).unwrap();
    writeln!(deck, "Vdd vdd 0 1.8").unwrap();
    writeln!(deck, "Xdut p n vcm 0 0 0 0 0 trim5 rtest vdd 0 active_inductor").unwrap();
    writeln!(deck, "Vtrim5 trim5 0 1.8\nIrtest 0 rtest 0").unwrap();
    writeln!(deck, "Ebuf buf 0 vcm 0 1\nVhold buf n 0\nLhold buf p 1k\nIac 0 p dc 0 ac 1").unwrap();
    let fet = |device: &str, quantity: &str| format!("@m.xdut.{device}.msky130_fd_pr__nfet_01v8[{quantity}]");
    let pfet = |quantity: &str| format!("@m.xdut.xmsxa.msky130_fd_pr__pfet_01v8[{quantity}]");
    writeln!(deck, ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption temp=27\nop").unwrap();
    let lets = [
        ("gm1", fet("xa.xm1", "gm")),
        ("gm2", fet("xa.xm2", "gm")),
        ("gm3", fet("xa.xm3", "gm")),
        ("gds1", fet("xa.xm1", "gds")),
        ("gdsx", pfet("gds")),
        ("cgd1", format!("abs({}) + {}", fet("xa.xm1", "cgd"), fet("xa.xm1", "cgdo"))),
        ("cgd2", format!("abs({}) + {}", fet("xa.xm2", "cgd"), fet("xa.xm2", "cgdo"))),
        (
            "cgg2",
            format!(
                "abs({}) + {} + {} + {}",
                fet("xa.xm2", "cgg"),
                fet("xa.xm2", "cgso"),
                fet("xa.xm2", "cgdo"),
                fet("xa.xm2", "cgbo")
            ),
        ),
        ("cgdx", format!("abs({}) + {}", pfet("cgd"), pfet("cgdo"))),
        ("cbd1", fet("xa.xm1", "capbd")),
        ("cbdx", pfet("capbd")),
        ("cggd", fet("xmdsha", "cgg")),
        ("c1", "@c.xdut.xa.xc1.c1[capacitance]".to_string()),
        ("cb", "@c.xdut.xcsha.c1[capacitance]".to_string()),
        ("trim5", "v(trim5)".to_string()),
    ];
    for (name, value) in &lets {
        writeln!(deck, "let {name} = {value}").unwrap();
    }
    writeln!(deck, "ac lin 1 5meg 5meg").unwrap();
    writeln!(deck, "let l5 = imag(v(p) - v(n)) / (2 * pi * 5e6)").unwrap();
    writeln!(deck, "ac lin 1 1meg 1meg").unwrap();
    writeln!(deck, "let ph1 = 180 / pi * cph(v(p) - v(n))").unwrap();
    // the last ac's plot is current; the op's and the first ac's values are
    // taken from their own plots
    let names: Vec<String> = lets.iter().map(|(name, _)| format!("op1.{name}")).collect();
    writeln!(deck, "let l5 = ac1.l5").unwrap();
    writeln!(deck, "wrdata out.txt {} l5 ph1", names.join(" ")).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    deck
}

/// The block's figures and the hand values that the architecture's
/// equations give from the op's values.
struct Hand {
    simulated_uh: f64,
    plain_uh: f64,
    divided_uh: f64,
    simulated_deg: f64,
    hand_deg: f64,
}

fn hand() -> Hand {
    let folder = fresh_folder("block/hand");
    let run = Run { name: "hand".into(), folder: folder.clone(), deck: deck(), outputs: vec!["out.txt".into()] };
    ngspice::run_all(&[run], 1).unwrap();
    // wrdata names the op's values by their plot and takes the netlist's
    // first node as the scale of a single row
    let mut written = vec!["vdd".to_string()];
    written.extend(NAMES.iter().map(|name| if ["l5", "ph1"].contains(name) { name.to_string() } else { format!("op1.{name}") }));
    let names: Vec<&str> = written.iter().map(String::as_str).collect();
    let rows = ngspice::read_wrdata(&folder.join("out.txt"), &names).unwrap();
    assert_eq!(rows.len(), 1, "out.txt holds {} rows", rows.len());
    let row = &rows[0];
    let value = |name: &str| row[1 + NAMES.iter().position(|n| *n == name).unwrap()];
    let [gm1, gm2, gm3] = [value("gm1"), value("gm2"), value("gm3")];
    let (c, cb, cgg2, cgd2) = (value("c1"), value("cb"), value("cgg2"), value("cgd2"));
    assert!(value("trim5") > 1.7, "the deck did not set code 32");

    // (2.1) for the block, C_X = Cgd1 + Cgd2 + M2's gate to Y through the
    // swing of Y, with the X source's Cgd and the drain junctions of M1 and
    // of the X source
    let law = |gm2: f64| 2.0 * (gm2 + gm3) / (gm1 * gm2 * gm3);
    let gate_to_y = (cgg2 - cgd2).max(0.0) * gm3 / (gm2 + gm3);
    let fixed = value("cgd1") + value("cgdx") + value("cbd1") + value("cbdx");
    let cx_plain = fixed + cgd2 + gate_to_y;
    // the shifter's bypass capacitor, with the diode's gate across it, and
    // M2's gate divide the swing of G2 in the band, so M2 acts with a gm2
    // and its gate's charge shrinks alike
    let bypass = cb + value("cggd");
    let a = bypass / (bypass + cgg2);
    let cx_divided = fixed + a * (cgd2 + gate_to_y);
    let divided = (c + cx_divided) * law(a * gm2);

    // architecture 2.2: R0 = gX (gm2 + gm3) / (gm1 gm2 gm3), gX from gds1
    // and the X source; the phase at 1 MHz is atan(w L / R0)
    let gx = value("gds1") + value("gdsx");
    let r0 = gx * law(a * gm2);
    let hand_deg = (2.0 * PI * 1e6 * divided / r0).atan().to_degrees();

    let hand = Hand {
        simulated_uh: value("l5") * 1e6,
        plain_uh: (c + cx_plain) * law(gm2) * 1e6,
        divided_uh: divided * 1e6,
        simulated_deg: value("ph1"),
        hand_deg,
    };
    eprintln!(
        "block at tt, 27 C: L {:.3} uH simulated, {:.3} uH by (2.1) with G2 divided by {a:.4}, {:.3} uH undivided; phase at 1 MHz {:.2} degrees simulated, {:.2} by atan(wL/R0)",
        hand.simulated_uh, hand.divided_uh, hand.plain_uh, hand.simulated_deg, hand.hand_deg
    );
    hand
}

#[test]
fn inductance_and_phase_follow_the_hand_equations() {
    let hand = hand();
    assert!((hand.divided_uh / hand.simulated_uh - 1.0).abs() < 0.10, "{} against {} uH", hand.divided_uh, hand.simulated_uh);
    assert!((hand.hand_deg - hand.simulated_deg).abs() < 5.0, "{} against {} degrees", hand.hand_deg, hand.simulated_deg);
}
