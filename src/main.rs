use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage:
  emesizer build SPEC [--out DIR]   write every view of the cells and the benches (default DIR: build)
  emesizer help";

fn run(args: &[String]) -> Result<(), String> {
    match args.first().map(String::as_str) {
        Some("build") => {
            let mut spec = None;
            let mut out = PathBuf::from("build");
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--out" => out = rest.next().ok_or("--out needs a folder")?.into(),
                    flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
                    path if spec.is_none() => spec = Some(PathBuf::from(path)),
                    extra => return Err(format!("unexpected argument {extra}\n{USAGE}")),
                }
            }
            let spec = spec.ok_or_else(|| format!("build needs a specification file\n{USAGE}"))?;
            let report = emesizer::build::build(&spec, &out).map_err(|e| e.to_string())?;
            print!("{report}");
            Ok(())
        }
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
