use std::fmt::Display;
use std::fs::File;
use std::io::Write as _;
use std::path::{Path, PathBuf};

use csv::{ReaderBuilder, StringRecord, Trim};

use super::{Device, Point};
use crate::error::{Error, Result};

const CSV_HEADER: &str = "temp_c,l_um,fingers,finger_width_um,vgs_v,vds_v,id_per_w_a_per_m,gm_id_per_v,gm_gds,ft_hz,cgg_f_per_m,cgd_f_per_m,gds_s_per_m,vdsat_v,cjd_f_per_m";

pub fn write_csv(
    path: &Path,
    title: &str,
    fingers: usize,
    finger_width_um: f64,
    points: &[Point],
) -> Result<()> {
    let records = points.iter().map(|p| {
        let mut record = vec![
            p.temp_c.to_string(),
            p.l_um.to_string(),
            fingers.to_string(),
            finger_width_um.to_string(),
            format!("{:.6}", p.vgs),
            format!("{:.6}", p.vds),
        ];
        record.extend(
            [
                p.id_per_w,
                p.gm_id,
                p.gm_gds,
                p.ft,
                p.cgg_per_w,
                p.cgd_per_w,
                p.gds_per_w,
                p.vdsat,
                p.cjd_per_w,
            ]
            .map(|value| format!("{value:.6e}")),
        );
        record
    });
    write_titled(path, title, CSV_HEADER, records)
}

/// Writes a CSV file of records under a title line and a header of comma-separated names.
pub(super) fn write_titled(
    path: &Path,
    title: &str,
    header: &str,
    records: impl IntoIterator<Item = Vec<String>>,
) -> Result<()> {
    let failed = |err: &dyn Display| Error::new(format!("cannot write {}: {err}", path.display()));
    let mut file = File::create(path).map_err(|err| failed(&err))?;
    writeln!(file, "# {title}").map_err(|err| failed(&err))?;
    let mut writer = csv::Writer::from_writer(file);
    writer
        .write_record(header.split(','))
        .map_err(|err| failed(&err))?;
    for record in records {
        writer.write_record(&record).map_err(|err| failed(&err))?;
    }
    writer.flush().map_err(|err| failed(&err))
}

/// The line a record begins on. The csv crate gives a record the position where the last one
/// ended, ahead of the comment and blank lines it skipped, so those are counted here.
fn line_of(text: &str, record: &StringRecord) -> u64 {
    let position = record
        .position()
        .expect("the reader gives every record its position");
    let skipped = text[position.byte() as usize..]
        .lines()
        .take_while(|line| line.is_empty() || line.starts_with('#'))
        .count();
    position.line() + skipped as u64
}

/// A table as the sizing reads it, swept at one finger count and finger width.
#[derive(Clone, Debug)]
pub struct Table {
    pub path: PathBuf,
    pub fingers: usize,
    pub finger_width_um: f64,
    pub points: Vec<Point>,
}

/// Columns of a table row that must be positive, by index; the voltages may also be zero.
const POSITIVE: [(usize, &str); 12] = [
    (1, "l_um"),
    (2, "fingers"),
    (3, "finger_width_um"),
    (6, "id_per_w_a_per_m"),
    (7, "gm_id_per_v"),
    (8, "gm_gds"),
    (9, "ft_hz"),
    (10, "cgg_f_per_m"),
    (11, "cgd_f_per_m"),
    (12, "gds_s_per_m"),
    (13, "vdsat_v"),
    (14, "cjd_f_per_m"),
];

impl Table {
    pub fn load(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path)
            .map_err(|err| Error::new(format!("cannot read table {}: {err}", path.display())))?;
        let origin = path.display().to_string();
        let unreadable = |err: csv::Error| Error::new(format!("{origin}: {err}"));
        let mut reader = ReaderBuilder::new()
            .has_headers(false)
            .comment(Some(b'#'))
            .flexible(true)
            .trim(Trim::All)
            .from_reader(text.as_bytes());
        let mut records = reader
            .records()
            .filter(|record| !matches!(record, Ok(r) if r.len() == 1 && r[0].is_empty()));
        match records.next().transpose().map_err(unreadable)? {
            Some(header) if header.iter().eq(CSV_HEADER.split(',')) => {}
            Some(header) => {
                return Err(Error::new(format!(
                    "{origin}:{}: the header is not a wellmatch table's, which states the finger count and finger width ({CSV_HEADER})",
                    line_of(&text, &header)
                )))
            }
            None => return Err(Error::new(format!("{origin}: the table is empty"))),
        }
        let mut points = Vec::new();
        let mut geometry: Option<(f64, f64)> = None;
        for record in records {
            let record = record.map_err(unreadable)?;
            let line = line_of(&text, &record);
            let at = |what: String| Error::new(format!("{origin}:{line}: {what}"));
            let v: Vec<f64> = record
                .iter()
                .map(str::parse::<f64>)
                .collect::<std::result::Result<_, _>>()
                .map_err(|_| at("not a row of numbers".to_string()))?;
            if v.len() != 15 || v.iter().any(|x| !x.is_finite()) {
                return Err(at(format!(
                    "a row needs 15 finite values, found {}",
                    v.len()
                )));
            }
            if let Some((index, column)) = POSITIVE.iter().find(|(i, _)| v[*i] <= 0.0) {
                return Err(at(format!("{column} = {} must be positive", v[*index])));
            }
            if v[4] < 0.0 || v[5] < 0.0 {
                return Err(at(format!(
                    "the voltages are magnitudes, not {} and {} V",
                    v[4], v[5]
                )));
            }
            if v[2].fract() != 0.0 {
                return Err(at(format!("a finger count of {} is not whole", v[2])));
            }
            match geometry {
                None => geometry = Some((v[2], v[3])),
                Some(first) if first != (v[2], v[3]) => {
                    return Err(at(format!(
                        "{} fingers of {} um, where the table began with {} of {} um",
                        v[2], v[3], first.0, first.1
                    )))
                }
                Some(_) => {}
            }
            points.push(Point {
                temp_c: v[0],
                l_um: v[1],
                vgs: v[4],
                vds: v[5],
                id_per_w: v[6],
                gm_id: v[7],
                gm_gds: v[8],
                ft: v[9],
                cgg_per_w: v[10],
                cgd_per_w: v[11],
                gds_per_w: v[12],
                vdsat: v[13],
                cjd_per_w: v[14],
            });
        }
        let Some((fingers, finger_width_um)) = geometry else {
            return Err(Error::new(format!("{origin}: the table has no rows")));
        };
        Ok(Table {
            path: path.to_path_buf(),
            fingers: fingers as usize,
            finger_width_um,
            points,
        })
    }

    /// The point at a grid bias, within 1 mV.
    pub fn at(&self, temp_c: f64, l_um: f64, vgs: f64, vds: f64) -> Option<&Point> {
        self.points.iter().find(|p| {
            (p.temp_c - temp_c).abs() < 1e-6
                && (p.l_um - l_um).abs() < 1e-6
                && (p.vgs - vgs).abs() < 1e-3
                && (p.vds - vds).abs() < 1e-3
        })
    }

    /// Cgg/W and Cgd/W of a point at another finger count of the table's finger width. Only
    /// the fringe term of the overlap capacitances depends on the count: Cgg takes it on both
    /// gate edges and Cgd on the drain edge.
    pub fn capacitances_at(
        &self,
        device: &Device,
        point: &Point,
        fingers: usize,
    ) -> Result<(f64, f64)> {
        if fingers == 0 {
            return Err(Error::new(format!(
                "{}: capacitances at zero fingers",
                self.path.display()
            )));
        }
        let change = device.fringe_per_w(fingers, self.finger_width_um)
            - device.fringe_per_w(self.fingers, self.finger_width_um);
        Ok((point.cgg_per_w + 2.0 * change, point.cgd_per_w + change))
    }
}
