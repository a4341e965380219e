use std::path::PathBuf;
use std::process::ExitCode;

use clap::builder::{PossibleValuesParser, TypedValueParser};
use clap::{ArgGroup, Args, Parser, Subcommand};

use emesizer::extracted::{Check, Context, Reference};
use emesizer::gmid::{Bias, Device, DeviceType};
use emesizer::linearity::Settings;
use emesizer::mismatch::{self, Given, Request};
use emesizer::ngspice::{CORNERS, Corner};

/// Sizing, layout and netlists of current-steering DACs on IHP SG13G2 at 1.2 V.
#[derive(Parser, Debug)]
#[command(name = "emesizer", version, arg_required_else_help = true)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand, Debug)]
enum Command {
    /// Write every view of the cells and the benches into the output folder, from the sizing there
    Build(SpecAndOut),
    /// Size the unit device at the binding corners and write the sizing with its trace
    Size(SpecAndOut),
    /// Fit the Pelgrom coefficients to the kit's Monte Carlo, or keep the fit whose inputs are unchanged
    Fit(Out),
    /// Sweep the low-voltage devices into gm/ID tables, or keep the tables whose inputs are unchanged
    Gmid(Out),
    /// Predict the sigma of the current ratio of a device pair, with its formula and operating point
    Predict(PredictArguments),
    /// Compare the predicted sigma with Monte Carlo on three geometries outside the fit
    Proof(Out),
    /// Run the behavioural linearity loop on one sample's cell currents
    Linearity(LinearityArguments),
    /// Check the matrix GDS: sites on one lattice, each point filled once, dummies on the outer ring, a closed guard ring
    CheckLayout(CheckLayoutArguments),
    /// Fail when an extracted matrix netlist lacks any labelled source or switch node
    CheckNames(CheckNamesArguments),
    /// Ladder bench of the extracted matrix: the weight of every bit of the four ladders and the feed drop at full scale
    Ladder(LadderArguments),
    /// Linearity bench of the extracted matrix: one sample's cell currents in the behavioural loop
    MatrixLinearity(SampleArguments),
    /// Carry bench of the extracted matrix: the DNL at the sign crossing and the major carries against the model of the same sample
    MatrixCarry(SampleArguments),
    /// Dc bench of the extracted matrix: the droop of every cell and branch between VDD and the lowest output voltage, the supply current and the full scales
    Dc(DcArguments),
    /// Write the cold operating point of one state of the extracted matrix as the reference of check-warm
    ColdReference(ColdReferenceArguments),
    /// Fail when the warm-started operating point of the reference's state differs from its cold op by more than 0.01%
    CheckWarm(CheckWarmArguments),
}

#[derive(Args, Debug)]
struct ProjectArguments {
    /// Specification file (TOML) that gives the segmentation, supply and lowest output voltage
    #[arg(long, value_name = "SPEC", default_value = "specs/dac11.toml")]
    spec: PathBuf,
    /// Build folder with the sizing, the schematic netlist and the shared cache of nodesets
    #[arg(long, value_name = "DIR", default_value = "build")]
    build: PathBuf,
}

impl ProjectArguments {
    fn project(&self) -> emesizer::extracted::Project {
        emesizer::extracted::Project { spec: self.spec.clone(), build: self.build.clone() }
    }
}

#[derive(Args, Debug)]
struct LadderArguments {
    /// Extracted netlist of dac_matrix [default: $SIGNOFF_NETLIST]
    netlist: Option<PathBuf>,
    /// Corner with the program's nominal models and the specification's supply [default: signoff's corner, header and supply]
    #[arg(long, value_parser = PossibleValuesParser::new(CORNERS.map(|c| c.name)).map(|name| corner(&name)))]
    corner: Option<&'static Corner>,
    /// Folder of the runs, one subfolder for each state [default: $SIGNOFF_DIR, or BUILD/ladder/CORNER with --corner]
    #[arg(long, value_name = "DIR")]
    out: Option<PathBuf>,
    #[command(flatten)]
    project: ProjectArguments,
}

#[derive(Args, Debug)]
struct SampleArguments {
    #[command(flatten)]
    bench: LadderArguments,
    /// Mismatch sample at the --corner of the program, drawn with this seed [default: signoff's sample, or nominal with --corner]
    #[arg(long)]
    seed: Option<u64>,
}

#[derive(Args, Debug)]
struct DcArguments {
    /// Extracted netlist of dac_matrix [default: $SIGNOFF_NETLIST]
    netlist: Option<PathBuf>,
    /// Corner with the program's nominal models and the specification's supply [default: signoff's corner, header and supply]
    #[arg(long, value_parser = PossibleValuesParser::new(CORNERS.map(|c| c.name)).map(|name| corner(&name)))]
    corner: Option<&'static Corner>,
    /// Folder of the runs, one subfolder for each state [default: $SIGNOFF_DIR, or BUILD/dc/CORNER with --corner]
    #[arg(long, value_name = "DIR")]
    out: Option<PathBuf>,
    #[command(flatten)]
    project: ProjectArguments,
}

#[derive(Args, Debug)]
struct ColdReferenceArguments {
    /// Extracted netlist of dac_matrix
    netlist: PathBuf,
    /// Steering state of the ladder bench
    #[arg(long, default_value = "b0_p")]
    state: String,
    /// Corner, with the program's models and the specification's supply
    #[arg(long, default_value = "tt", value_parser = PossibleValuesParser::new(CORNERS.map(|c| c.name)).map(|name| corner(&name)))]
    corner: &'static Corner,
    /// Mismatch sample, drawn with the kit's mismatch sections and this seed [default: nominal models]
    #[arg(long, value_name = "N")]
    seed: Option<u64>,
    /// GDS that the netlist was extracted from
    #[arg(long, value_name = "FILE", default_value = "build/gds/dac_matrix.gds")]
    gds: PathBuf,
    /// Reference file to write
    #[arg(long, value_name = "FILE", default_value = "tests/cases/warm/reference.txt")]
    to: PathBuf,
    #[command(flatten)]
    project: ProjectArguments,
}

#[derive(Args, Debug)]
struct CheckWarmArguments {
    /// Cold reference written by cold-reference
    reference: PathBuf,
    /// Extracted netlist of dac_matrix
    netlist: PathBuf,
    /// GDS that the netlist was extracted from
    #[arg(long, value_name = "FILE", default_value = "build/gds/dac_matrix.gds")]
    gds: PathBuf,
    #[command(flatten)]
    project: ProjectArguments,
}

#[derive(Args, Debug)]
struct CheckNamesArguments {
    /// Extracted netlist of dac_matrix
    netlist: PathBuf,
    /// Specification file (TOML) that gives the segmentation
    #[arg(long, value_name = "SPEC", default_value = "specs/dac11.toml")]
    spec: PathBuf,
}

#[derive(Args, Debug)]
struct SpecAndOut {
    /// Specification file (TOML)
    spec: PathBuf,
    /// Output folder
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,
}

#[derive(Args, Debug)]
struct Out {
    /// Output folder
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,
}

#[derive(Args, Debug)]
#[command(group(ArgGroup::new("bias").required(true).args(["vov", "vgs", "id"])))]
struct PredictArguments {
    /// Device type
    #[arg(long, value_parser = PossibleValuesParser::new(["nmos", "pmos"]).map(|name| device_type(&name)))]
    device: DeviceType,
    /// Gate width per finger on the 10 nm grid, a length in metres with an optional SI prefix and unit ("2u", "2um", "2e-6")
    #[arg(long, value_name = "LENGTH", value_parser = length, allow_negative_numbers = true)]
    w: f64,
    /// Gate length of each device of the stack on the 10 nm grid, a length as for --w
    #[arg(long, value_name = "LENGTH", value_parser = length, allow_negative_numbers = true)]
    l: f64,
    /// Overdrive VGS - VT in volts ("0.2", "200mV"), within the fit's range of overdrives
    #[arg(long, value_name = "VOLTAGE", value_parser = voltage, allow_negative_numbers = true)]
    vov: Option<f64>,
    /// Gate-source voltage magnitude in volts ("0.5", "500mV"), at most the 1.2 V supply
    #[arg(long, value_name = "VOLTAGE", value_parser = voltage, allow_negative_numbers = true)]
    vgs: Option<f64>,
    /// Drain current magnitude in amperes ("2u", "2uA")
    #[arg(long, value_name = "CURRENT", value_parser = current, allow_negative_numbers = true)]
    id: Option<f64>,
    /// Process and temperature corner of the operating point (tt 27 C, ss_hot 125 C, ff_cold -40 C)
    #[arg(long, default_value = "tt", value_parser = PossibleValuesParser::new(CORNERS.map(|c| c.name)).map(|name| corner(&name)))]
    corner: &'static Corner,
    /// Devices in series with one gate, each W by L
    #[arg(long, value_name = "COUNT", default_value_t = 1, value_parser = stack, allow_negative_numbers = true)]
    stack: u32,
    /// Fit file with the Pelgrom coefficients
    #[arg(long, value_name = "FILE", default_value = "build/fit/pelgrom.toml")]
    fit: PathBuf,
    /// Folder whose predict/ subfolder holds the operating-point runs
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,
}

#[derive(Args, Debug)]
struct LinearityArguments {
    /// Cell currents of one sample in the format `emesizer-linearity 1` [default: $SIGNOFF_DIR/linearity.txt]
    file: Option<PathBuf>,
    /// Specification file (TOML) that gives the segmentation
    #[arg(long, value_name = "SPEC", default_value = "specs/dac11.toml")]
    spec: PathBuf,
    /// Virtual chips drawn by the loop
    #[arg(long, value_name = "COUNT", default_value_t = Settings::default().chips, value_parser = whole::<usize>)]
    chips: usize,
    /// Seed of the chips' random draws
    #[arg(long, value_name = "NUMBER", default_value_t = Settings::default().seed, value_parser = whole::<u64>)]
    seed: u64,
}

#[derive(Args, Debug)]
struct CheckLayoutArguments {
    /// GDS file of dac_matrix
    path: PathBuf,
}

fn device_type(name: &str) -> DeviceType {
    match name {
        "pmos" => DeviceType::Pmos,
        _ => DeviceType::Nmos,
    }
}

fn corner(name: &str) -> &'static Corner {
    CORNERS.iter().find(|c| c.name == name).expect("clap offers only the kit's corners")
}

fn whole<T: std::str::FromStr>(text: &str) -> Result<T, String> {
    text.parse().map_err(|_| format!("'{text}' is not a whole number: give digits only, as in 100"))
}

fn stack(text: &str) -> Result<u32, String> {
    match whole(text)? {
        0 => Err("a stack needs at least one device: give 1 or more".to_string()),
        count => Ok(count),
    }
}

fn positive(text: &str, symbol: &str) -> Result<f64, String> {
    let value = mismatch::parse_value(text, symbol)?;
    if value > 0.0 { Ok(value) } else { Err(format!("'{text}' must be positive")) }
}

fn length(text: &str) -> Result<f64, String> {
    positive(text, "m")
}

fn voltage(text: &str) -> Result<f64, String> {
    positive(text, "V")
}

fn current(text: &str) -> Result<f64, String> {
    positive(text, "A")
}

impl PredictArguments {
    fn request(&self) -> Request {
        let given = match (self.vov, self.vgs, self.id) {
            (Some(vov), _, _) => Given::Overdrive(vov),
            (_, Some(vgs), _) => Given::Bias(Bias::Vgs(vgs)),
            (_, _, Some(id)) => Given::Bias(Bias::Current(id)),
            (None, None, None) => unreachable!("clap requires one of --vov, --vgs and --id"),
        };
        Request {
            device: Device { kind: self.device, w: self.w, l: self.l, fingers: 1, stack: self.stack },
            given,
            corner: self.corner,
            fit: self.fit.clone(),
            out: self.out.clone(),
        }
    }
}

fn linearity(arguments: &LinearityArguments) -> Result<(), String> {
    let file = match &arguments.file {
        Some(file) => file.clone(),
        None => PathBuf::from(std::env::var("SIGNOFF_DIR").map_err(|_| "linearity needs a FILE or SIGNOFF_DIR")?).join("linearity.txt"),
    };
    let settings = Settings { chips: arguments.chips, seed: arguments.seed };
    let spec = emesizer::spec::read(&arguments.spec).map_err(|e| e.to_string())?;
    let seg = emesizer::segment::Segmentation::from_spec(&spec).map_err(|e| e.to_string())?;
    let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
    let sample = emesizer::linearity::Sample::parse(&text, &seg).map_err(|e| format!("{}: {e}", file.display()))?;
    let figures = emesizer::linearity::evaluate(&seg, &sample, settings).map_err(|e| e.to_string())?;
    print!("{}", figures.report());
    Ok(())
}

fn check_layout(arguments: &CheckLayoutArguments) -> Result<(), String> {
    let report = emesizer::check::check_layout(&arguments.path);
    print!("{report}");
    match &report.faults[..] {
        [] => Ok(()),
        [fault] => Err(format!("{} fails the layout check: {fault}", report.file)),
        faults => Err(format!("{} fails the layout check for {} reasons:\n  {}", report.file, faults.len(), faults.join("\n  "))),
    }
}

fn cold_reference(arguments: &ColdReferenceArguments) -> Result<(), String> {
    let check = Check {
        project: arguments.project.project(),
        netlist: arguments.netlist.clone(),
        gds: arguments.gds.clone(),
        corner: arguments.corner,
        state: arguments.state.clone(),
        seed: arguments.seed,
    };
    let generator = format!(
        "emesizer cold-reference {} --state {} --corner {}{} --gds {} --to {}",
        arguments.netlist.display(),
        arguments.state,
        arguments.corner.name,
        arguments.seed.map(|seed| format!(" --seed {seed}")).unwrap_or_default(),
        arguments.gds.display(),
        arguments.to.display()
    );
    let (reference, outcome) = check.cold_reference(&generator).map_err(|e| e.to_string())?;
    emesizer::write_file(&arguments.to, reference.write().as_bytes()).map_err(|e| e.to_string())?;
    println!(
        "cold-reference: {} currents of state {} at {}{}, cold op in {} iterations, {:.1} s, written to {}",
        reference.currents.len(),
        reference.state,
        reference.corner,
        reference.seed.map(|seed| format!(" with mismatch seed {seed}")).unwrap_or_default(),
        outcome.iterations,
        outcome.seconds,
        arguments.to.display()
    );
    Ok(())
}

fn check_warm(arguments: &CheckWarmArguments) -> Result<(), String> {
    let text = std::fs::read_to_string(&arguments.reference).map_err(|e| format!("cannot read {}: {e}", arguments.reference.display()))?;
    let reference = Reference::parse(&text).map_err(|e| format!("{}: {e}", arguments.reference.display()))?;
    let corner = CORNERS.iter().find(|c| c.name == reference.corner).ok_or_else(|| format!("{}: there is no corner {}", arguments.reference.display(), reference.corner))?;
    let check = Check {
        project: arguments.project.project(),
        netlist: arguments.netlist.clone(),
        gds: arguments.gds.clone(),
        corner,
        state: reference.state.clone(),
        seed: reference.seed,
    };
    let report = check.warm_against(&reference).map_err(|e| format!("{}: {e}", arguments.reference.display()))?;
    println!("{report}");
    Ok(())
}

fn run(command: &Command) -> Result<(), String> {
    match command {
        Command::Build(arguments) => {
            let report = emesizer::build::build(&arguments.spec, &arguments.out).map_err(|e| e.to_string())?;
            print!("{report}");
            Ok(())
        }
        Command::Size(arguments) => {
            let trace = emesizer::sizing::size(&arguments.spec, &arguments.out).map_err(|e| e.to_string())?;
            print!("{trace}");
            Ok(())
        }
        Command::Fit(arguments) => mismatch::commands::fit(&arguments.out),
        Command::Gmid(arguments) => emesizer::gmid::sweep::command(&arguments.out),
        Command::Predict(arguments) => mismatch::commands::predict(&arguments.request()),
        Command::Proof(arguments) => mismatch::commands::proof(&arguments.out),
        Command::Linearity(arguments) => linearity(arguments),
        Command::CheckLayout(arguments) => check_layout(arguments),
        Command::CheckNames(arguments) => {
            println!("{}", emesizer::names::command(&arguments.spec, &arguments.netlist).map_err(|e| e.to_string())?);
            Ok(())
        }
        Command::Ladder(arguments) => {
            let project = arguments.project.project();
            let context = Context::new(arguments.corner, arguments.netlist.clone(), arguments.out.clone(), "ladder", &project.build).map_err(|e| e.to_string())?;
            print!("{}", emesizer::extracted::ladder_bench(&project, context).map_err(|e| e.to_string())?);
            Ok(())
        }
        Command::MatrixLinearity(arguments) => sample_bench(arguments, "linearity", emesizer::extracted::linearity_bench),
        Command::MatrixCarry(arguments) => sample_bench(arguments, "carry", emesizer::extracted::carry_bench),
        Command::Dc(arguments) => {
            let project = arguments.project.project();
            let context = Context::new(arguments.corner, arguments.netlist.clone(), arguments.out.clone(), "dc", &project.build).map_err(|e| e.to_string())?;
            print!("{}", emesizer::extracted::dc_bench(&project, context).map_err(|e| e.to_string())?);
            Ok(())
        }
        Command::ColdReference(arguments) => cold_reference(arguments),
        Command::CheckWarm(arguments) => check_warm(arguments),
    }
}

fn sample_bench(arguments: &SampleArguments, name: &str, bench: fn(&emesizer::extracted::Project, Context) -> Result<String, emesizer::Error>) -> Result<(), String> {
    let given = &arguments.bench;
    let project = given.project.project();
    let mut context = Context::new(given.corner, given.netlist.clone(), given.out.clone(), name, &project.build).map_err(|e| e.to_string())?;
    if let Some(seed) = arguments.seed {
        context = context.with_seed(seed).map_err(|e| e.to_string())?;
    }
    print!("{}", bench(&project, context).map_err(|e| e.to_string())?);
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(&cli.command) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("emesizer: {message}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(line: &str) -> Result<Cli, clap::Error> {
        Cli::try_parse_from(std::iter::once("emesizer").chain(line.split_whitespace()))
    }

    fn request(line: &str) -> Request {
        match parse(&format!("predict {line}")).unwrap().command {
            Command::Predict(arguments) => arguments.request(),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn the_definition_is_consistent() {
        use clap::CommandFactory;
        Cli::command().debug_assert();
    }

    #[test]
    fn a_request_is_read_with_its_defaults() {
        let read = request("--device nmos --w 2u --l 3um --vov 0.2 --corner ff_cold --stack 2");
        assert_eq!(read.device, Device { kind: DeviceType::Nmos, w: 2e-6, l: 3e-6, fingers: 1, stack: 2 });
        assert_eq!(read.given, Given::Overdrive(0.2));
        assert_eq!(read.corner.name, "ff_cold");
        assert_eq!(read.fit, PathBuf::from("build/fit/pelgrom.toml"));
        assert_eq!(read.out, PathBuf::from("build"));

        let read = request("--device pmos --w 2u --l 3u --id 2uA");
        assert_eq!(read.device.kind, DeviceType::Pmos);
        assert_eq!((read.device.stack, read.corner.name), (1, "tt"));
        assert_eq!(read.given, Given::Bias(Bias::Current(2e-6)));
        assert_eq!(request("--device nmos --w 2u --l 3u --vgs 500mV").given, Given::Bias(Bias::Vgs(0.5)));
    }

    #[test]
    fn a_bad_request_names_its_argument() {
        for (line, argument) in [
            ("--w 2u --l 3u --vov 0.2", "--device"),
            ("--device nmos --l 3u --vov 0.2", "--w"),
            ("--device nmos --w 2u --vov 0.2", "--l"),
            ("--device nmos --w 2u --l 3u", "--vov"),
            ("--device nmos --w 2u --l 3u --vov 0.2 --vgs 0.5", "--vgs"),
            ("--device nmos --w 2u --l 3u --vgs 0.5 --id 2u", "--id"),
            ("--device nmos --w 2u --l 3u --vov -0.2", "--vov"),
            ("--device nmos --w 2u --l 3u --vov 0", "--vov"),
            ("--device nmos --w 2x --l 3u --vov 0.2", "--w"),
            ("--device nmos --w 2u --l 3uV --vov 0.2", "--l"),
            ("--device nmos --w 2u --l 3u --id 2uV", "--id"),
            ("--device nmos --w 2u --l 3u --vov 0.2 --corner typical", "--corner"),
            ("--device nmos --w 2u --l 3u --vov 0.2 --stack 0", "--stack"),
            ("--device nmos --w 2u --l 3u --vov 0.2 --stack two", "--stack"),
            ("--device nmos --w 2u --l 3u --vov 0.2 --stack", "--stack"),
            ("--device bjt --w 2u --l 3u --vov 0.2", "--device"),
            ("--device nmos --w 2u --l 3u --vov 0.2 --width 3u", "--width"),
        ] {
            let err = parse(&format!("predict {line}")).unwrap_err().to_string();
            assert!(err.contains(argument), "{line}: {err}");
        }
    }

    #[test]
    fn the_dc_bench_takes_a_netlist_and_a_corner() {
        match parse("dc netlists/dac_matrix.spice --corner ss_hot").unwrap().command {
            Command::Dc(arguments) => {
                assert_eq!((arguments.netlist, arguments.out), (Some(PathBuf::from("netlists/dac_matrix.spice")), None));
                assert_eq!(arguments.corner.map(|c| c.name), Some("ss_hot"));
                assert_eq!((arguments.project.spec, arguments.project.build), (PathBuf::from("specs/dac11.toml"), PathBuf::from("build")));
            }
            other => panic!("{other:?}"),
        }
        match parse("dc").unwrap().command {
            Command::Dc(arguments) => assert!(arguments.netlist.is_none() && arguments.corner.is_none()),
            other => panic!("{other:?}"),
        }
        assert!(parse("dc --corner typical").is_err());
        assert!(parse("dc a.spice b.spice").is_err());
    }

    #[test]
    fn the_other_commands_take_their_defaults() {
        match parse("size specs/dac11.toml").unwrap().command {
            Command::Size(arguments) => assert_eq!((arguments.spec, arguments.out), ("specs/dac11.toml".into(), "build".into())),
            other => panic!("{other:?}"),
        }
        match parse("gmid").unwrap().command {
            Command::Gmid(arguments) => assert_eq!(arguments.out, PathBuf::from("build")),
            other => panic!("{other:?}"),
        }
        match parse("proof --out elsewhere").unwrap().command {
            Command::Proof(arguments) => assert_eq!(arguments.out, PathBuf::from("elsewhere")),
            other => panic!("{other:?}"),
        }
        match parse("linearity").unwrap().command {
            Command::Linearity(arguments) => {
                assert_eq!((arguments.file, arguments.spec), (None, PathBuf::from("specs/dac11.toml")));
                assert_eq!((arguments.chips, arguments.seed), (Settings::default().chips, Settings::default().seed));
            }
            other => panic!("{other:?}"),
        }
        match parse("check-layout build/gds/dac_matrix.gds").unwrap().command {
            Command::CheckLayout(arguments) => assert_eq!(arguments.path, PathBuf::from("build/gds/dac_matrix.gds")),
            other => panic!("{other:?}"),
        }
        assert!(parse("check-layout").is_err());
        assert!(parse("build").is_err());
        assert!(parse("build a.toml b.toml").is_err());
        assert!(parse("linearity --chips many").is_err());
        assert!(parse("fit --out").is_err());
        assert!(parse("gmid --out").is_err());
        assert!(parse("gmid build").is_err());
    }
}
