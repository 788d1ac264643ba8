use std::process::ExitCode;

use panloop::analysis::{self, Npn, Point, References, Units};
use panloop::block::{self, Block};
use panloop::kit::{self, KitNpn};
use panloop::wiring::Values;

const USAGE: &str = "usage: panloop block DESCRIPTION.toml --out DIR [--kit sg13g2_pr.gds]
       panloop wiring DESCRIPTION.toml --from NODE --to NODE [--values typical|high] [--kit sg13g2_pr.gds]
       panloop analyse DESCRIPTION.toml --corner CORNER --ix A --iy A [--vcb Z,X1,Y,X2] [--offset V] [--buffer-ohms R] [--temp C]
       panloop analyse --units Z,X1,Y,X2 --separate RA,RB --corner CORNER --ix A --iy A [--vcb Z,X1,Y,X2] [--offset V] [--temp C]";

/// The value after an option, or the usage.
fn option_value<'a>(rest: &mut impl Iterator<Item = &'a String>, name: &str) -> Result<&'a String, String> {
    rest.next().ok_or_else(|| format!("{name} needs a value\n{USAGE}"))
}

/// A number with an optional SPICE scale suffix (2u, 20e-6, 1.5k).
fn number(text: &str) -> Result<f64, String> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = match lower.char_indices().find(|(_, c)| c.is_ascii_alphabetic() && *c != 'e') {
        Some((at, _)) => {
            let scale = match &lower[at..] {
                "meg" => 1e6,
                "k" => 1e3,
                "m" => 1e-3,
                "u" => 1e-6,
                "n" => 1e-9,
                "p" => 1e-12,
                _ => return Err(format!("unread number {text}")),
            };
            (&lower[..at], scale)
        }
        None => (lower.as_str(), 1.0),
    };
    digits.parse::<f64>().map(|v| v * scale).map_err(|_| format!("unread number {text}"))
}

fn numbers<const N: usize>(text: &str, what: &str) -> Result<[f64; N], String> {
    let values: Vec<f64> = text.split(',').map(number).collect::<Result<_, _>>()?;
    values.try_into().map_err(|_| format!("{what} takes {N} comma-separated values, got {text}"))
}

/// The kit's npn13G2, the block and its views, from the kit GDS given or the one under $PDK_ROOT.
fn built(kit_path: Option<String>, description: &str) -> Result<(KitNpn, Block, block::Views), String> {
    let kit_path = match kit_path {
        Some(p) => p,
        None => kit::kit_gds_path().map_err(|e| e.to_string())?,
    };
    let npn = KitNpn::load(&kit_path).map_err(|e| e.to_string())?;
    let block = Block::load(description).map_err(|e| e.to_string())?;
    let views = block::build(&block, &npn).map_err(|e| e.to_string())?;
    Ok((npn, block, views))
}

fn build(args: &[String]) -> Result<(), String> {
    let mut rest = args.iter();
    let (mut description, mut out, mut kit_path) = (None, None, None);
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = Some(option_value(&mut rest, arg)?.clone()),
            "--kit" => kit_path = Some(option_value(&mut rest, arg)?.clone()),
            _ if description.is_none() => description = Some(arg.clone()),
            _ => return Err(format!("unexpected argument {arg}\n{USAGE}")),
        }
    }
    let description = description.ok_or(USAGE)?;
    let out = out.ok_or(USAGE)?;
    let (npn, block, views) = built(kit_path, &description)?;
    block::write_views(&block, &views, &npn, &out).map_err(|e| e.to_string())?;
    print!("{}", block::describe(&views));
    Ok(())
}

fn analyse(args: &[String]) -> Result<(), String> {
    let mut rest = args.iter();
    let (mut description, mut corner, mut ix, mut iy, mut temp) = (None, None, None, None, None);
    let (mut vcb, mut units, mut separate, mut buffer_ohms, mut vref_offset) = ([0.0; 4], None, None, 150.0, 0.0);
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--corner" => corner = Some(analysis::corner(option_value(&mut rest, arg)?).map_err(|e| e.to_string())?),
            "--ix" => ix = Some(number(option_value(&mut rest, arg)?)?),
            "--iy" => iy = Some(number(option_value(&mut rest, arg)?)?),
            "--temp" => temp = Some(number(option_value(&mut rest, arg)?)?),
            "--vcb" => vcb = numbers::<4>(option_value(&mut rest, arg)?, arg)?,
            "--offset" => vref_offset = number(option_value(&mut rest, arg)?)?,
            "--units" => units = Some(numbers::<4>(option_value(&mut rest, arg)?, arg)?),
            "--separate" => separate = Some(numbers::<2>(option_value(&mut rest, arg)?, arg)?),
            "--buffer-ohms" => buffer_ohms = number(option_value(&mut rest, arg)?)?,
            _ if description.is_none() && !arg.starts_with("--") => description = Some(arg.clone()),
            _ => return Err(format!("unexpected argument {arg}\n{USAGE}")),
        }
    }
    let corner = corner.ok_or(format!("--corner is required\n{USAGE}"))?;
    let (ix, iy) = (ix.ok_or(format!("--ix is required\n{USAGE}"))?, iy.ok_or(format!("--iy is required\n{USAGE}"))?);
    let temp_c = temp.unwrap_or(corner.temp_c);
    let models = analysis::models_dir().map_err(|e| e.to_string())?;

    let (loop_units, references, rt_ohms) = match (&description, units, separate) {
        (Some(path), None, None) => {
            let block = Block::load(path).map_err(|e| e.to_string())?;
            let cell = analysis::cell_loop(&block).map_err(|e| e.to_string())?;
            let rt_ohms = match cell.rt {
                Some((kind, w, l)) => {
                    analysis::resistor_ohms(&models, kind, w, l, corner.res, temp_c).map_err(|e| e.to_string())?
                }
                None => 0.0,
            };
            (cell.units, References::Shared { buffer_ohms, rt_ohms }, Some(rt_ohms))
        }
        (None, Some(u), Some([a_ohms, b_ohms])) => {
            let count = |v: f64| -> Result<usize, String> {
                if v >= 1.0 && v.fract() == 0.0 {
                    Ok(v as usize)
                } else {
                    Err(format!("--units takes whole unit counts, got {v}"))
                }
            };
            let units = Units { z: count(u[0])?, x1: count(u[1])?, y: count(u[2])?, x2: count(u[3])? };
            (units, References::Separate { a_ohms, b_ohms }, None)
        }
        _ => return Err(format!("give either a description or --units with --separate\n{USAGE}")),
    };

    let npn = Npn::from_kit(&models, corner.hbt).map_err(|e| e.to_string())?;
    let point = Point { ix, iy, temp_c, vcb, vref_offset };
    let p = analysis::predict(&npn, loop_units, references, point).map_err(|e| e.to_string())?;

    println!("corner = {}", corner.name);
    println!("temp_c = {temp_c}");
    println!("ix_ua = {:.4}", ix * 1e6);
    println!("iy_ua = {:.4}", iy * 1e6);
    println!("reference_gain = {:.6}", p.reference_gain);
    println!("iz_ideal_ua = {:.6}", p.iz_ideal * 1e6);
    println!("iz_ua = {:.6}", p.iz * 1e6);
    println!("beta_z = {:.1}", p.beta_z);
    println!("beta_x2 = {:.1}", p.beta_x2);
    if let Some(rt) = rt_ohms {
        println!("rt_ohms = {rt:.1}");
    }
    println!("vrefa_drop_mv = {:.4}", p.vrefa_drop * 1e3);
    println!("vref_difference_mv = {:.4}", p.vref_difference * 1e3);
    for (name, t) in ["z", "x1", "y", "x2"].iter().zip(p.temp_rise_c) {
        println!("temp_rise_{name}_c = {t:.4}");
    }
    let mut sum = 0.0;
    for (name, term) in &p.terms {
        println!("term_{name}_pct = {:+.4}", term * 100.0);
        sum += term;
    }
    println!("sum_of_terms_pct = {:+.4}", sum * 100.0);
    println!("error_pct = {:+.4}", p.error * 100.0);
    Ok(())
}

/// Resistance of an array's drawn wiring between two nodes of its network.
fn wiring(args: &[String]) -> Result<(), String> {
    let mut rest = args.iter();
    let (mut description, mut from, mut to, mut kit_path, mut values) = (None, None, None, None, Values::Typical);
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--from" => from = Some(option_value(&mut rest, arg)?.clone()),
            "--to" => to = Some(option_value(&mut rest, arg)?.clone()),
            "--kit" => kit_path = Some(option_value(&mut rest, arg)?.clone()),
            "--values" => {
                values = match option_value(&mut rest, arg)?.as_str() {
                    "typical" => Values::Typical,
                    "high" => Values::High,
                    other => return Err(format!("--values is typical or high, not {other}")),
                }
            }
            _ if description.is_none() && !arg.starts_with("--") => description = Some(arg.clone()),
            _ => return Err(format!("unexpected argument {arg}\n{USAGE}")),
        }
    }
    let (Some(description), Some(from), Some(to)) = (description, from, to) else { return Err(USAGE.to_string()) };
    let (_, _, views) = built(kit_path, &description)?;
    let wiring = views.wiring.ok_or(format!("{description} draws no array wiring"))?;
    let network = wiring.network(values).map_err(|e| e.to_string())?;
    let ohms = network.resistance(&from, &to).map_err(|e| e.to_string())?;
    println!("values = {}", values.name());
    for (end, node) in [("from", &from), ("to", &to)] {
        if let Some(t) = wiring.terminals.iter().find(|t| &t.node == node) {
            println!("{end}_um = {:.3},{:.3}", t.at.x as f64 / 1000.0, t.at.y as f64 / 1000.0);
        }
    }
    println!("resistance_ohms = {ohms:.4}");
    Ok(())
}

fn run(args: &[String]) -> Result<(), String> {
    match args.first().map(String::as_str) {
        Some("block") => build(&args[1..]),
        Some("analyse") => analyse(&args[1..]),
        Some("wiring") => wiring(&args[1..]),
        Some(other) => Err(format!("unknown command {other}\n{USAGE}")),
        None => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("panloop: {e}");
            ExitCode::FAILURE
        }
    }
}
