use super::*;

pub fn fit(out: &Path) -> Result<(), String> {
    let outcome = run_fit(out).map_err(|e| e.to_string())?;
    print!("{}", fit_lines(&outcome, out));
    Ok(())
}

pub fn predict(request: &Request) -> Result<(), String> {
    check_size(&request.device).map_err(|e| e.to_string())?;
    let fit = Fit::read(&request.fit).map_err(|e| e.to_string())?;
    let prediction = super::predict(request, &fit).map_err(|e| e.to_string())?;
    print!("{}", prediction_text(request, &fit, &prediction));
    Ok(())
}

pub fn proof(out: &Path) -> Result<(), String> {
    let rows = run_proof(out).map_err(|e| e.to_string())?;
    let report = out.join("proof/report.md");
    crate::write_file(&report, proof_report(&rows).as_bytes()).map_err(|e| e.to_string())?;
    for r in &rows {
        println!("predicted_over_measured_{} = {:.4}", r.name, r.ratio());
    }
    println!("report: {}", report.display());
    proof_verdict(&rows.iter().map(|r| (r.name.to_string(), r.ratio())).collect::<Vec<_>>())
}
