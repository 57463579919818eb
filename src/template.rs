// Kit row template

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};

use crate::geom::{touching_groups, union_area, Nm, Rect};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Template {
    pub row_height: Nm,
    pub site_width: Nm,
    pub vss_rail: (Nm, Nm),
    pub vdd_rail: (Nm, Nm),
    pub nwell_y: (Nm, Nm),
    pub nwell_overhang: Nm,
    pub psd_tie_y: (Nm, Nm),
    pub psd_pmos_y: (Nm, Nm),
    pub psd_overhang: Nm,
    pub sub_tie_activ_y: (Nm, Nm),
    pub well_tie_activ_y: (Nm, Nm),
    pub tie_cont_size: Nm,
    pub tie_cont_pitch: Nm,
    pub tie_cont_offset: Nm,
}

pub const REFERENCE_CELLS: [&str; 6] = [
    "sg13g2_inv_1",
    "sg13g2_inv_2",
    "sg13g2_nand2_1",
    "sg13g2_nor2_1",
    "sg13g2_and2_1",
    "sg13g2_a221oi_1",
];

const KIT_GDS: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds";

/// Fields in the order of kit_template.txt, with their number of values.
const FIELDS: [(&str, usize); 14] = [
    ("row_height", 1),
    ("site_width", 1),
    ("vss_rail", 2),
    ("vdd_rail", 2),
    ("nwell_y", 2),
    ("nwell_overhang", 1),
    ("psd_tie_y", 2),
    ("psd_pmos_y", 2),
    ("psd_overhang", 1),
    ("sub_tie_activ_y", 2),
    ("well_tie_activ_y", 2),
    ("tie_cont_size", 1),
    ("tie_cont_pitch", 1),
    ("tie_cont_offset", 1),
];

/// A y-interval as (bottom, top).
type Span = (Nm, Nm);

/// Measured layers as (name, GDS layer, datatype).
type LayerSpec = (&'static str, i16, i16);
const PR_BOUNDARY: LayerSpec = ("prBoundary", 189, 4);
const ACTIV: LayerSpec = ("Activ", 1, 0);
const CONT: LayerSpec = ("Cont", 6, 0);
const METAL1: LayerSpec = ("Metal1", 8, 0);
const NWELL: LayerSpec = ("NWell", 31, 0);
const PSD: LayerSpec = ("pSD", 14, 0);

impl Template {
    pub fn kit_gds() -> Result<PathBuf, String> {
        let root = match std::env::var("PDK_ROOT") {
            Ok(root) if !root.is_empty() => root,
            _ => return Err("PDK_ROOT is not set, so the kit GDS cannot be found".to_string()),
        };
        let path = Path::new(&root).join(KIT_GDS);
        if !path.is_file() {
            return Err(format!("kit GDS {} does not exist", path.display()));
        }
        Ok(path)
    }

    pub fn from_gds(path: &Path) -> Result<Template, String> {
        if !path.is_file() {
            return Err(fail("-", "gds", format!("GDS file {} does not exist", path.display())));
        }
        let library = GdsLibrary::load(path)
            .map_err(|error| fail("-", "gds", format!("cannot read {}: {}", path.display(), error)))?;

        // Check for 1 nm database units
        let unit = library.units.db_unit();
        if (unit / 1e-9 - 1.0).abs() > 1e-9 {
            return Err(fail("-", "gds", format!("database unit is {unit:e} m, expected 1 nm")));
        }

        // Check that every reference cell exists
        let missing: Vec<&str> = REFERENCE_CELLS
            .iter()
            .copied()
            .filter(|name| !library.structs.iter().any(|cell| cell.name == *name))
            .collect();
        if !missing.is_empty() {
            return Err(fail(&missing.join(" "), "cells", "not found in the GDS"));
        }

        // Measure each reference cell
        let mut measured = Vec::new();
        for name in REFERENCE_CELLS {
            let cell = library.structs.iter().find(|cell| cell.name == name).unwrap();
            measured.push(measure_cell(cell)?);
        }

        // Check that the cells agree
        let (_, first) = &measured[0];
        for (index, (_, template)) in measured.iter().enumerate().skip(1) {
            for ((field, found), (_, expected)) in template.values().iter().zip(first.values()) {
                if *field != "site_width" && *found != expected {
                    return Err(fail(
                        REFERENCE_CELLS[index],
                        field,
                        format!(
                            "{} dbu differs from {} {} dbu",
                            join(found),
                            REFERENCE_CELLS[0],
                            join(&expected)
                        ),
                    ));
                }
            }
        }

        // Derive the site width
        let mut template = first.clone();
        template.site_width = measured.iter().fold(0, |site, (width, _)| gcd(site, *width));
        Ok(template)
    }

    pub fn from_fixture(text: &str) -> Result<Template, String> {
        let mut values: BTreeMap<&str, Vec<Nm>> = BTreeMap::new();
        let mut cells_seen = false;
        for (index, line) in text.lines().enumerate() {
            let trimmed = line.trim();
            if trimmed.is_empty() || trimmed.starts_with('#') {
                continue;
            }
            let problem = |text: String| format!("kit template line {} `{}`: {}", index + 1, line, text);
            let mut words = trimmed.split_whitespace();
            let key = words.next().unwrap_or_default();
            let rest: Vec<&str> = words.collect();

            // Check the reference cell list
            if key == "cells" {
                if cells_seen {
                    return Err(problem("cells are given twice".to_string()));
                }
                if rest != REFERENCE_CELLS {
                    return Err(problem(format!("expected cells {}", REFERENCE_CELLS.join(" "))));
                }
                cells_seen = true;
                continue;
            }

            // Read one field
            let Some(&(field, count)) = FIELDS.iter().find(|(field, _)| *field == key) else {
                return Err(problem(format!("unknown field {key}")));
            };
            if values.contains_key(field) {
                return Err(problem(format!("field {field} is given twice")));
            }
            if rest.len() != count {
                return Err(problem(format!("field {field} takes {count} values, found {}", rest.len())));
            }
            let numbers = rest
                .iter()
                .map(|word| parse_micron(word))
                .collect::<Result<Vec<Nm>, String>>();
            values.insert(field, numbers.map_err(problem)?);
        }

        // Check that nothing is missing
        if !cells_seen {
            return Err("kit template: line cells is missing".to_string());
        }
        if let Some((field, _)) = FIELDS.iter().find(|(field, _)| !values.contains_key(field)) {
            return Err(format!("kit template: field {field} is missing"));
        }
        let one = |field: &str| values[field][0];
        let two = |field: &str| (values[field][0], values[field][1]);
        Ok(Template {
            row_height: one("row_height"),
            site_width: one("site_width"),
            vss_rail: two("vss_rail"),
            vdd_rail: two("vdd_rail"),
            nwell_y: two("nwell_y"),
            nwell_overhang: one("nwell_overhang"),
            psd_tie_y: two("psd_tie_y"),
            psd_pmos_y: two("psd_pmos_y"),
            psd_overhang: one("psd_overhang"),
            sub_tie_activ_y: two("sub_tie_activ_y"),
            well_tie_activ_y: two("well_tie_activ_y"),
            tie_cont_size: one("tie_cont_size"),
            tie_cont_pitch: one("tie_cont_pitch"),
            tie_cont_offset: one("tie_cont_offset"),
        })
    }

    /// Every field with its values, in the order of FIELDS.
    fn values(&self) -> Vec<(&'static str, Vec<Nm>)> {
        let pair = |(low, high): (Nm, Nm)| vec![low, high];
        vec![
            ("row_height", vec![self.row_height]),
            ("site_width", vec![self.site_width]),
            ("vss_rail", pair(self.vss_rail)),
            ("vdd_rail", pair(self.vdd_rail)),
            ("nwell_y", pair(self.nwell_y)),
            ("nwell_overhang", vec![self.nwell_overhang]),
            ("psd_tie_y", pair(self.psd_tie_y)),
            ("psd_pmos_y", pair(self.psd_pmos_y)),
            ("psd_overhang", vec![self.psd_overhang]),
            ("sub_tie_activ_y", pair(self.sub_tie_activ_y)),
            ("well_tie_activ_y", pair(self.well_tie_activ_y)),
            ("tie_cont_size", vec![self.tie_cont_size]),
            ("tie_cont_pitch", vec![self.tie_cont_pitch]),
            ("tie_cont_offset", vec![self.tie_cont_offset]),
        ]
    }
}

fn fail(cell: &str, field: &str, text: impl std::fmt::Display) -> String {
    format!("{cell}: {field}: {text}")
}

fn join(values: &[Nm]) -> String {
    values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(" ")
}

fn gcd(a: Nm, b: Nm) -> Nm {
    if b == 0 {
        a.abs()
    } else {
        gcd(b, a % b)
    }
}

/// Micrometres with at most three decimals, as whole nanometres.
fn parse_micron(word: &str) -> Result<Nm, String> {
    let garbled = || format!("`{word}` is not a length in um with at most three decimals");
    let (sign, digits) = match word.strip_prefix('-') {
        Some(rest) => (-1, rest),
        None => (1, word),
    };
    let (whole, fraction) = digits.split_once('.').unwrap_or((digits, ""));
    let all_digits = |text: &str| text.bytes().all(|byte| byte.is_ascii_digit());
    if whole.is_empty() || whole.len() > 12 || !all_digits(whole) || fraction.len() > 3 || !all_digits(fraction) {
        return Err(garbled());
    }
    if digits.contains('.') && fraction.is_empty() {
        return Err(garbled());
    }
    let whole: Nm = whole.parse().map_err(|_| garbled())?;
    let fraction: Nm = format!("{fraction:0<3}").parse().map_err(|_| garbled())?;
    Ok(sign * (whole * 1000 + fraction))
}

/// One merged polygon, kept as the rectangles that make it up.
struct Merged {
    rects: Vec<Rect>,
    bbox: Rect,
}

impl Merged {
    fn is_box(&self) -> bool {
        union_area(&self.rects) == self.bbox.area()
    }
}

/// Shapes of one flat cell, moved so that the prBoundary starts at the origin.
struct CellShapes<'a> {
    cell: &'a GdsStruct,
    shift: (Nm, Nm),
}

impl CellShapes<'_> {
    fn name(&self) -> &str {
        &self.cell.name
    }

    fn fail(&self, field: &str, text: impl std::fmt::Display) -> String {
        fail(self.name(), field, text)
    }

    /// Merged polygons of one layer. Touching shapes merge, corners included, as in a KLayout region.
    fn polygons(&self, layer: LayerSpec, field: &str) -> Result<Vec<Merged>, String> {
        let (layer_name, number, datatype) = layer;
        let mut rects = Vec::new();
        for element in &self.cell.elems {
            let (points, on_layer) = match element {
                GdsElement::GdsBoundary(boundary) => {
                    (&boundary.xy[..], boundary.layer == number && boundary.datatype == datatype)
                }
                GdsElement::GdsBox(gds_box) => (&gds_box.xy[..], gds_box.layer == number && gds_box.boxtype == datatype),
                GdsElement::GdsPath(path) => {
                    if path.layer == number && path.datatype == datatype {
                        return Err(self.fail(
                            field,
                            format!("a path on {layer_name} {number}/{datatype} is not supported, expected boundaries"),
                        ));
                    }
                    continue;
                }
                GdsElement::GdsStructRef(reference) => {
                    return Err(self.fail(
                        field,
                        format!("reference to {} is not supported, the cell must be flat", reference.name),
                    ));
                }
                GdsElement::GdsArrayRef(reference) => {
                    return Err(self.fail(
                        field,
                        format!(
                            "array reference to {} is not supported, the cell must be flat",
                            reference.name
                        ),
                    ));
                }
                GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => continue,
            };
            if on_layer {
                let pieces = polygon_rects(points)
                    .map_err(|text| self.fail(field, format!("{layer_name} {number}/{datatype} {text}")))?;
                rects.extend(pieces);
            }
        }

        // Move to the boundary origin
        let (dx, dy) = self.shift;
        let rects: Vec<Rect> = rects
            .iter()
            .map(|r| Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy))
            .collect();

        // Group touching rectangles into polygons
        let merged = touching_groups(&rects)
            .into_iter()
            .map(|group| {
                let parts: Vec<Rect> = group.iter().map(|&index| rects[index]).collect();
                let bbox = parts.iter().skip(1).fold(parts[0], |b, r| {
                    Rect::new(b.x0.min(r.x0), b.y0.min(r.y0), b.x1.max(r.x1), b.y1.max(r.y1))
                });
                Merged { rects: parts, bbox }
            })
            .collect();
        Ok(merged)
    }
}

/// Cuts a Manhattan polygon into rectangles, one row of them per band between vertex heights.
fn polygon_rects(points: &[GdsPoint]) -> Result<Vec<Rect>, String> {
    let mut corners: Vec<(Nm, Nm)> = points.iter().map(|point| (point.x as Nm, point.y as Nm)).collect();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    if corners.len() < 3 {
        return Err(format!("polygon has {} points, expected at least three", corners.len()));
    }

    // Collect vertical edges and refuse slanted ones
    let mut verticals = Vec::new();
    for (index, &(x, y)) in corners.iter().enumerate() {
        let (next_x, next_y) = corners[(index + 1) % corners.len()];
        if x == next_x {
            if y != next_y {
                verticals.push((x, y.min(next_y), y.max(next_y)));
            }
        } else if y != next_y {
            return Err(format!("polygon edge ({x},{y})-({next_x},{next_y}) is not Manhattan"));
        }
    }

    // Fill each band between crossings, even-odd
    let mut heights: Vec<Nm> = corners.iter().map(|&(_, y)| y).collect();
    heights.sort();
    heights.dedup();
    let mut rects = Vec::new();
    for band in heights.windows(2) {
        let (bottom, top) = (band[0], band[1]);
        let mut crossings: Vec<Nm> = verticals
            .iter()
            .filter(|&&(_, low, high)| low <= bottom && high >= top)
            .map(|&(x, _, _)| x)
            .collect();
        crossings.sort();
        for pair in crossings.chunks(2) {
            if pair.len() == 2 && pair[0] < pair[1] {
                rects.push(Rect::new(pair[0], bottom, pair[1], top));
            }
        }
    }
    Ok(rects)
}

fn measure_cell(cell: &GdsStruct) -> Result<(Nm, Template), String> {
    let mut shapes = CellShapes { cell, shift: (0, 0) };
    let (width, height) = measure_boundary(&mut shapes)?;

    // Measure the rails
    let metal = shapes.polygons(METAL1, "vss_rail")?;
    let vss_rail = measure_rail(&shapes, &metal, width, 0, "vss_rail")?;
    let vdd_rail = measure_rail(&shapes, &metal, width, height, "vdd_rail")?;

    // Measure wells and implants
    let (nwell_y, nwell_overhang) = measure_nwell(&shapes, width)?;
    let (psd_tie_y, psd_pmos_y, psd_overhang) = measure_psd(&shapes, width)?;

    // Measure the ties
    let sub_tie_activ_y = measure_tie_activ(&shapes, width, 0, "sub_tie_activ_y")?;
    let well_tie_activ_y = measure_tie_activ(&shapes, width, height, "well_tie_activ_y")?;
    let (tie_cont_size, tie_cont_pitch, tie_cont_offset) = measure_tie_contacts(&shapes)?;

    let template = Template {
        row_height: height,
        site_width: width,
        vss_rail,
        vdd_rail,
        nwell_y,
        nwell_overhang,
        psd_tie_y,
        psd_pmos_y,
        psd_overhang,
        sub_tie_activ_y,
        well_tie_activ_y,
        tie_cont_size,
        tie_cont_pitch,
        tie_cont_offset,
    };
    Ok((width, template))
}

fn box_text(r: &Rect) -> String {
    format!("({},{};{},{}) dbu", r.x0, r.y0, r.x1, r.y1)
}

fn measure_boundary(shapes: &mut CellShapes) -> Result<(Nm, Nm), String> {
    let boundary = shapes.polygons(PR_BOUNDARY, "row_height")?;
    if boundary.len() != 1 {
        return Err(shapes.fail(
            "row_height",
            format!("found {} merged prBoundary polygons, expected exactly one", boundary.len()),
        ));
    }
    if !boundary[0].is_box() {
        return Err(shapes.fail("row_height", "prBoundary is not a rectangle"));
    }
    let outline = boundary[0].bbox;
    if outline.width() <= 0 || outline.height() <= 0 {
        return Err(shapes.fail("row_height", format!("prBoundary {} is empty", box_text(&outline))));
    }
    shapes.shift = (-outline.x0, -outline.y0);
    Ok((outline.width(), outline.height()))
}

/// The widest y-interval around `y` over which Metal1 covers all of [0, W].
fn measure_rail(shapes: &CellShapes, metal: &[Merged], width: Nm, y: Nm, field: &str) -> Result<(Nm, Nm), String> {
    // Pick the Metal1 polygon under the rail centre, in half nanometres for odd W
    let holders: Vec<&Merged> = metal
        .iter()
        .filter(|polygon| {
            polygon
                .rects
                .iter()
                .any(|r| 2 * r.x0 <= width && width <= 2 * r.x1 && r.y0 <= y && y <= r.y1)
        })
        .collect();
    if holders.len() != 1 {
        return Err(shapes.fail(
            field,
            format!(
                "found {} merged Metal1 polygons at ({}, {y}) dbu, expected exactly one",
                holders.len(),
                width as f64 / 2.0
            ),
        ));
    }
    let polygon = holders[0];

    // Mark the bands of the polygon that cover [0, W]
    let mut heights: Vec<Nm> = polygon.rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    heights.sort();
    heights.dedup();
    let covered: Vec<bool> = heights
        .windows(2)
        .map(|band| {
            let mut spans: Vec<(Nm, Nm)> = polygon
                .rects
                .iter()
                .filter(|r| r.y0 <= band[0] && r.y1 >= band[1])
                .map(|r| (r.x0, r.x1))
                .collect();
            spans.sort();
            let mut reach = 0;
            for (left, right) in spans {
                if left > reach {
                    break;
                }
                reach = reach.max(right);
            }
            reach >= width
        })
        .collect();

    // Grow the rail from y downwards and upwards
    let mut low = heights.partition_point(|&height| height <= y).saturating_sub(1);
    let mut high = low;
    if heights[low] < y {
        if low >= covered.len() || !covered[low] {
            return Err(shapes.fail(field, format!("Metal1 does not cover [0, {width}] dbu at y={y} dbu")));
        }
        high = low + 1;
    }
    while low > 0 && covered[low - 1] {
        low -= 1;
    }
    while high < covered.len() && covered[high] {
        high += 1;
    }
    if high == low {
        return Err(shapes.fail(field, format!("Metal1 covers [0, {width}] dbu only on a line at y={y} dbu")));
    }
    Ok((heights[low], heights[high]))
}

fn measure_nwell(shapes: &CellShapes, width: Nm) -> Result<(Span, Nm), String> {
    let wells = shapes.polygons(NWELL, "nwell_y")?;
    if wells.len() != 1 {
        return Err(shapes.fail(
            "nwell_y",
            format!("found {} merged NWell polygons, expected exactly one", wells.len()),
        ));
    }
    let well = wells[0].bbox;
    let left_overhang = -well.x0;
    let right_overhang = well.x1 - width;
    if left_overhang != right_overhang {
        return Err(shapes.fail(
            "nwell_overhang",
            format!("left overhang {left_overhang} dbu differs from right overhang {right_overhang} dbu"),
        ));
    }
    Ok(((well.y0, well.y1), left_overhang))
}

fn measure_psd(shapes: &CellShapes, width: Nm) -> Result<(Span, Span, Nm), String> {
    let implants = shapes.polygons(PSD, "psd_tie_y")?;
    if implants.len() != 2 {
        return Err(shapes.fail(
            "psd_tie_y",
            format!("found {} merged pSD polygons, expected exactly two", implants.len()),
        ));
    }
    let ties: Vec<usize> = (0..2)
        .filter(|&index| implants[index].bbox.y0 <= 0 && 0 <= implants[index].bbox.y1)
        .collect();
    if ties.len() != 1 {
        return Err(shapes.fail(
            "psd_tie_y",
            format!(
                "found {} merged pSD polygons whose y-range contains 0, expected exactly one",
                ties.len()
            ),
        ));
    }
    let tie = implants[ties[0]].bbox;
    let pmos = implants[1 - ties[0]].bbox;

    // Check that both implants share one overhang on both sides
    let overhangs: BTreeSet<Nm> = [-tie.x0, tie.x1 - width, -pmos.x0, pmos.x1 - width].into_iter().collect();
    if overhangs.len() != 1 {
        return Err(shapes.fail(
            "psd_overhang",
            format!(
                "pSD overhangs differ: tie {}, pmos {}, W {width} dbu",
                box_text(&tie),
                box_text(&pmos)
            ),
        ));
    }
    Ok(((tie.y0, tie.y1), (pmos.y0, pmos.y1), -tie.x0))
}

fn measure_tie_activ(shapes: &CellShapes, width: Nm, y: Nm, field: &str) -> Result<(Nm, Nm), String> {
    let ties: Vec<Rect> = shapes
        .polygons(ACTIV, field)?
        .iter()
        .map(|polygon| polygon.bbox)
        .filter(|b| b.x0 <= 0 && b.x1 >= width && b.y0 <= y && y <= b.y1)
        .collect();
    if ties.len() != 1 {
        return Err(shapes.fail(
            field,
            format!(
                "found {} merged Activ polygons spanning [0, {width}] dbu at y={y} dbu, expected exactly one",
                ties.len()
            ),
        ));
    }
    Ok((ties[0].y0, ties[0].y1))
}

fn measure_tie_contacts(shapes: &CellShapes) -> Result<(Nm, Nm, Nm), String> {
    let contacts: Vec<Merged> = shapes
        .polygons(CONT, "tie_cont_size")?
        .into_iter()
        .filter(|polygon| polygon.bbox.y0 + polygon.bbox.y1 == 0)
        .collect();
    if contacts.is_empty() {
        return Err(shapes.fail("tie_cont_size", "no Cont shapes are centred on y=0"));
    }

    // Check that every contact is the same square
    let mut sizes = BTreeSet::new();
    let mut doubled_centres = BTreeSet::new();
    for contact in &contacts {
        let square = contact.bbox;
        if !contact.is_box() || square.width() != square.height() {
            return Err(shapes.fail("tie_cont_size", format!("Cont {} is not a square", box_text(&square))));
        }
        sizes.insert(square.width());
        doubled_centres.insert(square.x0 + square.x1);
    }
    if sizes.len() != 1 {
        return Err(shapes.fail("tie_cont_size", format!("Cont sizes differ: {:?} dbu", sizes)));
    }

    // Keep centres on the database grid
    if doubled_centres.iter().any(|centre| centre % 2 != 0) {
        return Err(shapes.fail("tie_cont_offset", "a Cont centre lies between database grid points"));
    }
    let centres: Vec<Nm> = doubled_centres.iter().map(|centre| centre / 2).collect();
    if centres.len() < 2 {
        return Err(shapes.fail(
            "tie_cont_pitch",
            format!("found {} distinct Cont centres on y=0, need at least two", centres.len()),
        ));
    }

    // Check a single pitch
    let pitches: BTreeSet<Nm> = centres.windows(2).map(|pair| pair[1] - pair[0]).collect();
    if pitches.len() != 1 {
        return Err(shapes.fail("tie_cont_pitch", format!("Cont pitches differ: {:?} dbu", pitches)));
    }
    let size = *sizes.first().unwrap();
    let pitch = *pitches.first().unwrap();
    Ok((size, pitch, centres[0]))
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsBoundary, GdsPath, GdsStructRef, GdsUnits};

    const FIXTURE: &str = include_str!("../tests/fixtures/kit_template.txt");

    /// Kit widths of the reference cells, site 480 nm.
    const WIDTHS: [Nm; 6] = [1440, 1920, 1920, 1920, 2400, 3840];

    fn kit_template() -> Template {
        Template::from_fixture(FIXTURE).expect("fixture parses")
    }

    fn boundary(layer: LayerSpec, corners: &[(Nm, Nm)], origin: (Nm, Nm)) -> GdsElement {
        let mut xy: Vec<GdsPoint> = corners
            .iter()
            .map(|&(x, y)| GdsPoint::new((x + origin.0) as i32, (y + origin.1) as i32))
            .collect();
        xy.push(xy[0].clone());
        GdsBoundary {
            layer: layer.1,
            datatype: layer.2,
            xy,
            ..Default::default()
        }
        .into()
    }

    fn rectangle(layer: LayerSpec, x0: Nm, y0: Nm, x1: Nm, y1: Nm, origin: (Nm, Nm)) -> GdsElement {
        boundary(layer, &[(x0, y0), (x1, y0), (x1, y1), (x0, y1)], origin)
    }

    /// Draws a cell of width W after the template, off the origin, with VSS stopping `vss_gap` short of W.
    fn synthetic_cell(name: &str, width: Nm, template: &Template, vss_gap: Nm) -> GdsStruct {
        let t = template;
        let origin = (5000, -2000);
        let mut cell = GdsStruct::new(name);
        let elems = &mut cell.elems;
        elems.push(rectangle(PR_BOUNDARY, 0, 0, width, t.row_height, origin));

        // Draw the rails, VDD with a strap as one polygon
        elems.push(rectangle(METAL1, 0, t.vss_rail.0, width - vss_gap, t.vss_rail.1, origin));
        let (strap, bottom, low, high) = (width / 4, t.vdd_rail.0 - 500, t.vdd_rail.0, t.vdd_rail.1);
        let corners = [
            (0, low),
            (strap, low),
            (strap, bottom),
            (strap + 160, bottom),
            (strap + 160, low),
            (width, low),
            (width, high),
            (0, high),
        ];
        elems.push(boundary(METAL1, &corners, origin));

        // Draw wells, implants and tie diffusion
        let (well, implant) = (t.nwell_overhang, t.psd_overhang);
        elems.push(rectangle(NWELL, -well, t.nwell_y.0, width + well, t.nwell_y.1, origin));
        elems.push(rectangle(
            PSD,
            -implant,
            t.psd_tie_y.0,
            width + implant,
            t.psd_tie_y.1,
            origin,
        ));
        elems.push(rectangle(
            PSD,
            -implant,
            t.psd_pmos_y.0,
            width + implant,
            t.psd_pmos_y.1,
            origin,
        ));
        elems.push(rectangle(ACTIV, 0, t.sub_tie_activ_y.0, width, t.sub_tie_activ_y.1, origin));
        elems.push(rectangle(ACTIV, 0, t.well_tie_activ_y.0, width, t.well_tie_activ_y.1, origin));

        // Place the substrate tie contacts
        let half = t.tie_cont_size / 2;
        let mut centre = t.tie_cont_offset;
        while centre + half <= width {
            elems.push(rectangle(CONT, centre - half, -half, centre + half, half, origin));
            centre += t.tie_cont_pitch;
        }
        cell
    }

    /// Writes a library of the reference cells to a temporary file and measures it.
    fn measure_library(tag: &str, units: GdsUnits, cells: Vec<GdsStruct>) -> Result<Template, String> {
        let path = std::env::temp_dir().join(format!("livote_template_{}_{}.gds", std::process::id(), tag));
        let mut library = GdsLibrary::new("synthetic");
        library.units = units;
        library.structs = cells;
        library.save(&path).expect("temporary GDS is written");
        let result = Template::from_gds(&path);
        std::fs::remove_file(&path).ok();
        result
    }

    fn reference_cells(template: &Template) -> Vec<GdsStruct> {
        REFERENCE_CELLS
            .iter()
            .zip(WIDTHS)
            .map(|(name, width)| synthetic_cell(name, width, template, 0))
            .collect()
    }

    fn expect_error(result: Result<Template, String>, words: &[&str]) {
        let error = result.expect_err("measurement must fail");
        println!("  error: {error}");
        for word in words {
            assert!(error.contains(word), "error `{error}` does not name {word}");
        }
    }

    #[test]
    fn kit_gds_matches_fixture() {
        let path = Template::kit_gds().expect("kit GDS is found through PDK_ROOT");
        println!(
            "kit template: measuring {} against tests/fixtures/kit_template.txt",
            path.display()
        );
        let measured = Template::from_gds(&path).expect("kit GDS measures");
        println!("  measured {measured:?}");
        assert_eq!(measured, kit_template());
    }

    #[test]
    fn fixture_errors_name_line_and_field() {
        println!("fixture: a garbled value is refused, naming the line");
        let garbled = FIXTURE.replace("vdd_rail 3.560 4.000", "vdd_rail 3.56o 4.000");
        let error = Template::from_fixture(&garbled).unwrap_err();
        println!("  error: {error}");
        assert!(error.contains("line 10") && error.contains("3.56o"));

        println!("fixture: an unknown field is refused, naming the line");
        let unknown = FIXTURE.replace("nwell_overhang", "nwell_overhung");
        let error = Template::from_fixture(&unknown).unwrap_err();
        println!("  error: {error}");
        assert!(error.contains("line 12") && error.contains("nwell_overhung"));

        println!("fixture: a missing field is refused, naming the field");
        let missing: String = FIXTURE
            .lines()
            .filter(|line| !line.starts_with("tie_cont_pitch"))
            .map(|line| format!("{line}\n"))
            .collect();
        let error = Template::from_fixture(&missing).unwrap_err();
        println!("  error: {error}");
        assert!(error.contains("tie_cont_pitch") && error.contains("missing"));
    }

    #[test]
    fn missing_or_garbled_gds_fails() {
        let path = std::env::temp_dir().join(format!("livote_template_{}_absent.gds", std::process::id()));
        println!("missing GDS: {} is refused", path.display());
        expect_error(Template::from_gds(&path), &["does not exist"]);

        println!("garbled GDS: a file of text bytes is refused");
        let path = std::env::temp_dir().join(format!("livote_template_{}_text.gds", std::process::id()));
        std::fs::write(&path, "this is not a GDS stream\n").expect("temporary file is written");
        let result = Template::from_gds(&path);
        std::fs::remove_file(&path).ok();
        expect_error(result, &["cannot read"]);
    }

    #[test]
    fn synthetic_library_measures_back() {
        println!("synthetic: six cells drawn after the kit template, off the origin, measure back to it");
        let template = kit_template();
        assert_eq!(
            measure_library("clean", GdsUnits::default(), reference_cells(&template)),
            Ok(template)
        );
    }

    #[test]
    fn short_vss_rail_fails() {
        println!("synthetic: a VSS rail ending 100 nm short of W in sg13g2_nand2_1 is refused");
        let template = kit_template();
        let mut cells = reference_cells(&template);
        cells[2] = synthetic_cell("sg13g2_nand2_1", WIDTHS[2], &template, 100);
        expect_error(
            measure_library("short_vss", GdsUnits::default(), cells),
            &["sg13g2_nand2_1", "vss_rail", "does not cover"],
        );
    }

    #[test]
    fn disagreeing_cells_fail() {
        let template = kit_template();
        let mut taller = template.clone();
        taller.nwell_y.1 += 10;

        println!("synthetic: NWell 10 nm taller in the first cell sg13g2_inv_1 is refused");
        let mut cells = reference_cells(&template);
        cells[0] = synthetic_cell("sg13g2_inv_1", WIDTHS[0], &taller, 0);
        expect_error(
            measure_library("first_differs", GdsUnits::default(), cells),
            &["sg13g2_inv_2", "nwell_y", "differs from sg13g2_inv_1"],
        );

        println!("synthetic: NWell 10 nm taller in the last cell sg13g2_a221oi_1 is refused");
        let mut cells = reference_cells(&template);
        cells[5] = synthetic_cell("sg13g2_a221oi_1", WIDTHS[5], &taller, 0);
        expect_error(
            measure_library("last_differs", GdsUnits::default(), cells),
            &["sg13g2_a221oi_1", "nwell_y", "differs from sg13g2_inv_1"],
        );
    }

    #[test]
    fn unsupported_input_fails() {
        let template = kit_template();

        println!("synthetic: a Metal1 path in sg13g2_inv_2 is refused");
        let mut cells = reference_cells(&template);
        let path = GdsPath {
            layer: 8,
            datatype: 0,
            xy: GdsPoint::vec(&[(0, 1000), (500, 1000)]),
            width: Some(160),
            ..Default::default()
        };
        cells[1].elems.push(path.into());
        expect_error(
            measure_library("path", GdsUnits::default(), cells),
            &["sg13g2_inv_2", "vss_rail", "path on Metal1"],
        );

        println!("synthetic: a slanted NWell edge in sg13g2_nor2_1 is refused");
        let mut cells = reference_cells(&template);
        cells[3]
            .elems
            .push(boundary(NWELL, &[(0, 2000), (400, 2000), (0, 2400)], (0, 0)));
        expect_error(
            measure_library("slanted", GdsUnits::default(), cells),
            &["sg13g2_nor2_1", "nwell_y", "not Manhattan"],
        );

        println!("synthetic: a struct reference in sg13g2_and2_1 is refused");
        let mut cells = reference_cells(&template);
        let reference = GdsStructRef {
            name: "sg13g2_inv_1".to_string(),
            ..Default::default()
        };
        cells[4].elems.push(reference.into());
        expect_error(
            measure_library("reference", GdsUnits::default(), cells),
            &["sg13g2_and2_1", "row_height", "must be flat"],
        );

        println!("synthetic: a 10 nm database unit is refused");
        let units = GdsUnits::new(1e-2, 1e-8);
        expect_error(
            measure_library("units", units, reference_cells(&template)),
            &["database unit"],
        );
    }
}
