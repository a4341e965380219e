use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage:
  emesizer build SPEC [--out DIR]   write every view of the cells and the benches (default DIR: build)
  emesizer linearity [FILE] [--spec SPEC] [--chips N] [--seed N]
                                    the behavioural loop on one sample's cell currents
                                    (default FILE: $SIGNOFF_DIR/linearity.txt, SPEC: specs/dac11.toml)
  emesizer fit [--out DIR]          Pelgrom coefficients from the kit's Monte Carlo (default DIR: build)
  emesizer predict --device nmos|pmos --w W --l L (--vov V | --vgs V | --id I) [--corner C] [--stack N]
                                    predicted sigma of the current ratio of a pair
  emesizer proof [--out DIR]        predicted against measured sigma on three geometries outside the fit
  emesizer size SPEC [--out DIR]    size the unit device at the binding corners, with its trace
  emesizer help";

/// SPEC [--out DIR], the arguments of build and size.
fn spec_and_out(command: &str, args: &[String]) -> Result<(PathBuf, PathBuf), String> {
    let mut spec = None;
    let mut out = PathBuf::from("build");
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = rest.next().ok_or("--out needs a folder")?.into(),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            path if spec.is_none() => spec = Some(PathBuf::from(path)),
            extra => return Err(format!("unexpected argument {extra}\n{USAGE}")),
        }
    }
    let spec = spec.ok_or_else(|| format!("{command} needs a specification file\n{USAGE}"))?;
    Ok((spec, out))
}

fn run(args: &[String]) -> Result<(), String> {
    match args.first().map(String::as_str) {
        Some("build") => {
            let (spec, out) = spec_and_out("build", &args[1..])?;
            let report = emesizer::build::build(&spec, &out).map_err(|e| e.to_string())?;
            print!("{report}");
            Ok(())
        }
        Some("linearity") => {
            let mut file = None;
            let mut spec = PathBuf::from("specs/dac11.toml");
            let mut settings = emesizer::linearity::Settings::default();
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                let mut value = |flag: &str| rest.next().cloned().ok_or(format!("{flag} needs a value"));
                match arg.as_str() {
                    "--spec" => spec = value("--spec")?.into(),
                    "--chips" => settings.chips = value("--chips")?.parse().map_err(|_| "--chips needs a count")?,
                    "--seed" => settings.seed = value("--seed")?.parse().map_err(|_| "--seed needs a number")?,
                    flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
                    path if file.is_none() => file = Some(PathBuf::from(path)),
                    extra => return Err(format!("unexpected argument {extra}\n{USAGE}")),
                }
            }
            let file = match file {
                Some(file) => file,
                None => PathBuf::from(std::env::var("SIGNOFF_DIR").map_err(|_| "linearity needs a FILE or SIGNOFF_DIR")?).join("linearity.txt"),
            };
            let spec = emesizer::spec::read(&spec).map_err(|e| e.to_string())?;
            let seg = emesizer::segment::Segmentation::from_spec(&spec).map_err(|e| e.to_string())?;
            let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
            let sample = emesizer::linearity::Sample::parse(&text, &seg).map_err(|e| format!("{}: {e}", file.display()))?;
            let figures = emesizer::linearity::evaluate(&seg, &sample, settings).map_err(|e| e.to_string())?;
            print!("{}", figures.report());
            Ok(())
        }
        Some("size") => {
            let (spec, out) = spec_and_out("size", &args[1..])?;
            let trace = emesizer::sizing::size(&spec, &out).map_err(|e| e.to_string())?;
            print!("{trace}");
            Ok(())
        }
        Some("fit") => emesizer::mismatch::commands::fit(&args[1..]),
        Some("predict") => emesizer::mismatch::commands::predict(&args[1..]),
        Some("proof") => emesizer::mismatch::commands::proof(&args[1..]),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{USAGE}");
            Ok(())
        }
        Some(other) => Err(format!("unknown command {other}\n{USAGE}")),
        None => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("emesizer: {message}");
            ExitCode::FAILURE
        }
    }
}
