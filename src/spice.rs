use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use crate::error::{Error, Result};
use crate::kit::Kit;

/// Runs ngspice decks against the kit's models, one thread per run.
#[derive(Clone, Debug)]
pub struct Simulator {
    pub pdk_root: PathBuf,
    pub kit_name: String,
    pub spiceinit: PathBuf,
    pub timeout: Duration,
}

/// What one run left: its log and the folder that holds its outputs.
#[derive(Clone, Debug)]
pub struct Run {
    pub name: String,
    pub folder: PathBuf,
    pub log: String,
}

impl Run {
    /// A file the deck wrote, which must exist and hold something.
    pub fn output(&self, file: &str) -> Result<String> {
        let path = self.folder.join(file);
        let text = std::fs::read_to_string(&path)
            .map_err(|err| Error::new(format!("{}: the run wrote no {file} ({err})", self.name)))?;
        if text.trim().is_empty() {
            return Err(Error::new(format!("{}: {file} is empty", self.name)));
        }
        Ok(text)
    }

    /// Lines of the log that begin with a marker word, without the marker.
    pub fn marked(&self, marker: &str) -> Vec<String> {
        self.log
            .lines()
            .filter_map(|line| {
                line.strip_prefix(marker)
                    .and_then(|rest| rest.strip_prefix(' '))
            })
            .map(str::to_string)
            .collect()
    }
}

impl Simulator {
    pub fn new(kit: &Kit, timeout: Duration) -> Result<Simulator> {
        let root = std::env::var_os("PDK_ROOT")
            .map(PathBuf::from)
            .ok_or_else(|| Error::new("PDK_ROOT is not set"))?;
        let spiceinit = root
            .join(kit.name)
            .join("libs.tech")
            .join("ngspice")
            .join(".spiceinit");
        Ok(Simulator {
            pdk_root: root,
            kit_name: kit.name.to_string(),
            spiceinit,
            timeout,
        })
    }

    /// Writes the deck into the folder with the kit's .spiceinit beside it, runs ngspice in
    /// batch mode and judges the run by its exit code and its log.
    pub fn run(&self, folder: &Path, name: &str, deck: &str) -> Result<Run> {
        std::fs::create_dir_all(folder)
            .map_err(|err| Error::new(format!("cannot make {}: {err}", folder.display())))?;
        if !self.spiceinit.is_file() {
            return Err(Error::new(format!(
                "{name}: the kit's .spiceinit is missing ({})",
                self.spiceinit.display()
            )));
        }
        // Outputs of the folder's last run must not pass for this one's.
        for entry in std::fs::read_dir(folder)
            .map_err(|err| Error::new(format!("cannot read {}: {err}", folder.display())))?
        {
            let path = entry
                .map_err(|err| Error::new(format!("cannot read {}: {err}", folder.display())))?
                .path();
            if path.is_file() {
                std::fs::remove_file(&path)
                    .map_err(|err| Error::new(format!("cannot clear {}: {err}", path.display())))?;
            }
        }
        std::fs::copy(&self.spiceinit, folder.join(".spiceinit"))
            .map_err(|err| Error::new(format!("{name}: cannot copy .spiceinit: {err}")))?;
        let deck_file = format!("{name}.sp");
        let log_file = format!("{name}.log");
        std::fs::write(folder.join(&deck_file), deck)
            .map_err(|err| Error::new(format!("{name}: cannot write the deck: {err}")))?;

        let mut child = Command::new("ngspice")
            .args(["-b", &deck_file, "-o", &log_file])
            .current_dir(folder)
            .env("PDK", &self.kit_name)
            .env("PDK_ROOT", &self.pdk_root)
            .env("OMP_NUM_THREADS", "1")
            // The OpenMP runtime's idle thread spins otherwise, and runs on every core
            // slow each other a hundredfold.
            .env("OMP_WAIT_POLICY", "PASSIVE")
            .stdin(Stdio::null())
            .stdout(Stdio::null())
            .stderr(Stdio::null())
            .spawn()
            .map_err(|err| Error::new(format!("{name}: cannot start ngspice: {err}")))?;
        let started = Instant::now();
        let status = loop {
            match child.try_wait() {
                Ok(Some(status)) => break status,
                Ok(None) if started.elapsed() > self.timeout => {
                    let _ = child.kill();
                    let _ = child.wait();
                    return Err(Error::new(format!(
                        "{name}: ngspice ran past {} s and was stopped",
                        self.timeout.as_secs()
                    )));
                }
                Ok(None) => std::thread::sleep(Duration::from_millis(20)),
                Err(err) => return Err(Error::new(format!("{name}: lost ngspice: {err}"))),
            }
        };
        let log = std::fs::read_to_string(folder.join(&log_file))
            .map_err(|err| Error::new(format!("{name}: ngspice wrote no log ({err})")))?;
        judge(&log, name, status.code())?;
        Ok(Run {
            name: name.to_string(),
            folder: folder.to_path_buf(),
            log,
        })
    }
}

/// A bench's text with the project's root in place of `$ROOT`, as signoff writes its run decks,
/// so that a bench can include a control file of its own folder from any run folder.
pub fn with_root(bench: &str, root: &Path) -> String {
    bench.replace("$ROOT", &root.display().to_string())
}

/// A run fails on a non-zero exit, and on any error line in its log, because ngspice exits 0
/// after many errors (a failed measure, a bad expression, a missing vector).
pub fn judge(log: &str, name: &str, exit: Option<i32>) -> Result<()> {
    const SIGNS: &[&str] = &[
        "error",
        "fatal",
        "could not find",
        "cannot open",
        "not found",
        "no such",
        "failed",
        "aborted",
        "singular matrix",
        "timestep too small",
        "unknown subckt",
        "incomplete or empty netlist",
        "should be",
    ];
    if let Some(line) = log
        .lines()
        .find(|line| is_printed_value(line) && !is_finite_value(line))
    {
        return Err(Error::new(format!(
            "{name}: ngspice printed a value that is not a number: {}",
            line.trim()
        )));
    }
    for line in log.lines().filter(|line| !is_printed_value(line)) {
        let lower = line.to_ascii_lowercase();
        if SIGNS.iter().any(|sign| lower.contains(sign)) {
            return Err(Error::new(format!(
                "{name}: ngspice reported: {}",
                line.trim()
            )));
        }
    }
    match exit {
        Some(0) => Ok(()),
        Some(code) => Err(Error::new(format!("{name}: ngspice exited with {code}"))),
        None => Err(Error::new(format!("{name}: ngspice was ended by a signal"))),
    }
}

/// A vector that `print` wrote (`out_error_mv = -2.26e+00`), whose name may hold a sign word.
fn is_printed_value(line: &str) -> bool {
    line.split_once(" = ").is_some_and(|(name, value)| {
        !name.is_empty()
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
            && value.trim().parse::<f64>().is_ok()
    })
}

fn is_finite_value(line: &str) -> bool {
    line.split_once(" = ")
        .and_then(|(_, value)| value.trim().parse::<f64>().ok())
        .is_some_and(f64::is_finite)
}

/// Columns of a file written by `wrdata` with wr_vecnames and wr_singlescale.
pub fn read_columns(text: &str, name: &str) -> Result<(Vec<String>, Vec<Vec<f64>>)> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let header: Vec<String> = lines
        .next()
        .ok_or_else(|| Error::new(format!("{name}: the table is empty")))?
        .split_whitespace()
        .map(str::to_string)
        .collect();
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|v| v.parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .map_err(|_| {
                Error::new(format!(
                    "{name}: row {} is not numbers: {}",
                    number + 1,
                    line.trim()
                ))
            })?;
        if values.len() != header.len() {
            return Err(Error::new(format!(
                "{name}: row {} has {} values for {} columns",
                number + 1,
                values.len(),
                header.len()
            )));
        }
        if values.iter().any(|v| !v.is_finite()) {
            return Err(Error::new(format!(
                "{name}: row {} holds a value that is not finite",
                number + 1
            )));
        }
        rows.push(values);
    }
    if rows.is_empty() {
        return Err(Error::new(format!("{name}: the sweep gave no points")));
    }
    Ok((header, rows))
}

/// The one value printed under a name in a log, which must be a finite number.
pub fn figure(log: &str, name: &str, run: &str) -> Result<f64> {
    let values: Vec<&str> = log
        .lines()
        .filter_map(|line| line.trim().strip_prefix(name)?.trim().strip_prefix('='))
        .map(str::trim)
        .collect();
    match values.as_slice() {
        [text] => match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(Error::new(format!("{run}: {name} is not a number: {text}"))),
        },
        [] => Err(Error::new(format!("{run}: the log gives no {name}"))),
        _ => Err(Error::new(format!(
            "{run}: the log gives {name} more than once"
        ))),
    }
}
