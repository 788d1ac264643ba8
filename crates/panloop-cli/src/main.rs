use std::process::ExitCode;

use panloop::block::{self, Block};
use panloop::kit::{self, KitNpn};

const USAGE: &str = "usage: panloop block DESCRIPTION.toml --out DIR [--kit sg13g2_pr.gds]";

fn run(args: &[String]) -> Result<(), String> {
    let mut rest = args.iter();
    let command = rest.next().ok_or(USAGE)?;
    if command != "block" {
        return Err(format!("unknown command {command}\n{USAGE}"));
    }
    let (mut description, mut out, mut kit_path) = (None, None, None);
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = rest.next().cloned(),
            "--kit" => kit_path = rest.next().cloned(),
            _ if description.is_none() => description = Some(arg.clone()),
            _ => return Err(format!("unexpected argument {arg}\n{USAGE}")),
        }
    }
    let description = description.ok_or(USAGE)?;
    let out = out.ok_or(USAGE)?;
    let kit_path = match kit_path {
        Some(p) => p,
        None => kit::kit_gds_path().map_err(|e| e.to_string())?,
    };

    let npn = KitNpn::load(&kit_path).map_err(|e| e.to_string())?;
    let block = Block::load(&description).map_err(|e| e.to_string())?;
    let views = block::build(&block, &npn).map_err(|e| e.to_string())?;
    block::write_views(&block, &views, &npn, &out).map_err(|e| e.to_string())?;
    print!("{}", block::describe(&views));
    Ok(())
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
