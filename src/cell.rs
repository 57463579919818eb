// Cell builder: devices from the stick source, wiring from the router

use std::collections::{BTreeMap, BTreeSet};

use crate::geom::{touching_groups, union_area, CellLayout, Label, Layer, Nm, Pin, PinUse, Rect, Shape};
use crate::router::{self, NetSpec, Node, Problem};
use crate::sticks::Sticks;
use crate::tech::{self, RowGeometry, METAL2_TRACKS};

/// Manufacturing grid of the kit.
pub const GRID: Nm = 5;

#[derive(Clone, Debug)]
pub struct Built {
    pub layout: CellLayout,
    pub passes: usize,
    /// One line for each shape that was padded up to a minimum area.
    pub padding: Vec<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Row {
    Pmos,
    Nmos,
}

/// A stretch of diffusion between gates (or a gate and the end of the diffusion), on one net.
#[derive(Clone, Debug)]
struct Region {
    row: Row,
    net: String,
    /// Slots where a contact can sit, next to each gate.
    slots: BTreeSet<usize>,
    line: usize,
}

struct Wiring {
    shapes: Vec<Shape>,
}

impl Wiring {
    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }
}

pub fn build(sticks: &Sticks, row: &RowGeometry) -> Result<Built, String> {
    let template = &row.template;
    let width = sticks.sites as Nm * row.site;
    let height = row.height;
    let top_track = row.tracks;
    let mut wiring = Wiring { shapes: Vec::new() };

    // Collect diffusion regions and activ runs
    let mut regions: Vec<Region> = Vec::new();
    let mut runs: Vec<(Row, Nm, Nm, Nm)> = Vec::new();
    for which in [Row::Pmos, Row::Nmos] {
        let mut open_region: Option<Region> = None;
        let mut run_start: Option<Nm> = None;
        let pmos = which == Row::Pmos;
        let devices: Vec<&crate::sticks::Column> = sticks.columns.iter().filter(|c| c.device(pmos).is_some()).collect();
        for (index, column) in devices.iter().enumerate() {
            let (device, shared) = (column.device(pmos).expect("filtered"), column.shared(pmos));
            let left = match open_region.take() {
                Some(mut region) => {
                    if column.slot >= devices[index - 1].slot + 2 {
                        region.slots.insert(column.slot - 1);
                    }
                    region
                }
                None => {
                    run_start = Some(row.column_x(column.slot - 1) - row.diffusion_end);
                    let slots = BTreeSet::from([column.slot - 1]);
                    Region { row: which, net: device.left.clone(), slots, line: column.line }
                }
            };
            regions.push(left);
            let mut right = Region { row: which, net: device.right.clone(), slots: BTreeSet::new(), line: column.line };
            if shared {
                let next = devices[index + 1];
                if next.slot >= column.slot + 2 {
                    right.slots.insert(column.slot + 1);
                }
                open_region = Some(right);
            } else {
                right.slots.insert(column.slot + 1);
                regions.push(right);
                let start = run_start.take().expect("run start");
                runs.push((which, start, row.column_x(column.slot + 1) + row.diffusion_end, device.width));
            }
        }
    }

    // Count where each net appears
    let mut appearances: BTreeMap<&str, usize> = BTreeMap::new();
    for column in &sticks.columns {
        *appearances.entry(column.gate.as_str()).or_default() += 1;
    }
    for region in &regions {
        *appearances.entry(region.net.as_str()).or_default() += 1;
    }

    // Draw activ, wells, implants, ties and rails
    for (which, x0, x1, device_width) in &runs {
        let rect = match which {
            Row::Nmos => Rect::new(*x0, row.nmos_bottom, *x1, row.nmos_bottom + device_width),
            Row::Pmos => Rect::new(*x0, row.pmos_top - device_width, *x1, row.pmos_top),
        };
        wiring.add(Layer::Activ, rect, None);
    }
    wiring.add(Layer::Activ, Rect::new(0, template.sub_tie_activ_y.0, width, template.sub_tie_activ_y.1), Some("VSS"));
    wiring.add(Layer::Activ, Rect::new(0, template.well_tie_activ_y.0, width, template.well_tie_activ_y.1), Some("VDD"));
    let mut x = template.tie_cont_offset;
    while x + template.tie_cont_size / 2 <= width {
        wiring.add(Layer::Cont, Rect::centred(x, 0, template.tie_cont_size, template.tie_cont_size), Some("VSS"));
        wiring.add(Layer::Cont, Rect::centred(x, height, template.tie_cont_size, template.tie_cont_size), Some("VDD"));
        x += template.tie_cont_pitch;
    }
    let well = template.nwell_overhang;
    wiring.add(Layer::NWell, Rect::new(-well, template.nwell_y.0, width + well, template.nwell_y.1), None);
    let implant = template.psd_overhang;
    wiring.add(Layer::PSd, Rect::new(-implant, template.psd_tie_y.0, width + implant, template.psd_tie_y.1), None);
    wiring.add(Layer::PSd, Rect::new(-implant, template.psd_pmos_y.0, width + implant, template.psd_pmos_y.1), None);
    wiring.add(Layer::PrBoundary, Rect::new(0, 0, width, height), None);
    let vss_rail = Rect::new(0, template.vss_rail.0, width, template.vss_rail.1);
    let vdd_rail = Rect::new(0, template.vdd_rail.0, width, template.vdd_rail.1);
    wiring.add(Layer::Metal1, vss_rail, Some("VSS"));
    wiring.add(Layer::Metal1, vdd_rail, Some("VDD"));

    // Draw gates and their contacts
    let mut terminals: BTreeMap<String, Vec<Vec<Node>>> = BTreeMap::new();
    let gate_y = row.track_y(row.gate_track);
    for column in &sticks.columns {
        let x = row.column_x(column.slot);
        let net = Some(column.gate.as_str());
        // Stop the poly at the gate contact on the side that holds no device
        let bottom = if column.nmos.is_some() { row.poly_bottom } else { gate_y - row.poly_pad / 2 };
        let top = if column.pmos.is_some() { row.poly_top } else { gate_y + row.poly_pad / 2 };
        wiring.add(Layer::GatPoly, Rect::new(x - tech::GATE_LENGTH / 2, bottom, x + tech::GATE_LENGTH / 2, top), net);
        wiring.add(Layer::GatPoly, Rect::centred(x, gate_y, row.poly_pad, row.poly_pad), net);
        wiring.add(Layer::Cont, Rect::centred(x, gate_y, tech::CNT_A.value, tech::CNT_A.value), net);
        wiring.add(Layer::Metal1, Rect::centred(x, gate_y, row.contact_pad.0, row.contact_pad.1), net);
        terminals.entry(column.gate.clone()).or_default().push(vec![Node::m1(column.slot, row.gate_track)]);
    }

    // Draw diffusion contacts where the net goes anywhere else
    for region in &regions {
        let supply = region.net == "VDD" || region.net == "VSS";
        let needed = supply || sticks.is_pin(&region.net) || appearances[region.net.as_str()] >= 2;
        if !needed {
            continue;
        }
        if region.slots.is_empty() {
            return Err(format!(
                "{}:{}: diffusion of net '{}' lies between gates one site apart and has no room for its contact",
                sticks.file, region.line, region.net
            ));
        }
        let track = match region.row {
            Row::Nmos => row.nmos_contact_track,
            Row::Pmos => row.pmos_contact_track,
        };
        for &slot in &region.slots {
            let (x, y) = (row.column_x(slot), row.track_y(track));
            let net = Some(region.net.as_str());
            wiring.add(Layer::Cont, Rect::centred(x, y, tech::CNT_A.value, tech::CNT_A.value), net);
            wiring.add(Layer::Metal1, Rect::centred(x, y, row.contact_pad.0, row.contact_pad.1), net);
            terminals.entry(region.net.clone()).or_default().push(vec![Node::m1(slot, track)]);
        }
    }

    // Set up the routing problem: pins in port order, then the supplies, then inner nets
    let mut names: Vec<String> = sticks.pins.iter().map(|(name, _)| name.clone()).collect();
    names.extend(["VDD".to_string(), "VSS".to_string()]);
    names.extend(sticks.nets.iter().cloned());
    let mut problem = Problem {
        columns: sticks.sites,
        tracks: top_track,
        metal1_rows: (row.nmos_contact_track..=row.pmos_contact_track).collect(),
        metal2_rows: METAL2_TRACKS.to_vec(),
        nets: Vec::new(),
        reserved: BTreeMap::new(),
        blocked: BTreeSet::new(),
    };
    for (index, name) in names.iter().enumerate() {
        let mut groups = terminals.remove(name).unwrap_or_default();
        let rail_track = match name.as_str() {
            "VSS" => Some((0, 1..row.nmos_contact_track)),
            "VDD" => Some((top_track, row.pmos_contact_track + 1..top_track)),
            _ => None,
        };
        if let Some((rail, approach)) = rail_track {
            groups.insert(0, (1..sticks.sites).map(|k| Node::m1(k, rail)).collect());
            for track in approach {
                for k in 1..sticks.sites {
                    problem.reserved.insert(Node::m1(k, track), index);
                }
            }
        }
        problem.nets.push(NetSpec { name: name.clone(), pin: sticks.is_pin(name), terminals: groups });
    }

    // Route
    let routing = router::route(&problem).map_err(|e| format!("{}: {}: {}", sticks.file, sticks.cell, e))?;

    // Draw the wires and pad small pieces
    draw_routes(&mut wiring, row, &names, &routing);
    let padding = pad_pieces(&mut wiring, &names, width, height).map_err(|e| format!("{}: {}: {}", sticks.file, sticks.cell, e))?;
    let point = |node: &Node| (row.column_x(node.k), row.track_y(node.j));

    // Make the pins and their labels
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    let mut pin_list: Vec<(String, PinUse)> = sticks.pins.clone();
    pin_list.push(("VDD".to_string(), PinUse::Power));
    pin_list.push(("VSS".to_string(), PinUse::Ground));
    for (name, use_) in pin_list {
        let rects: Vec<Rect> = wiring.shapes.iter().filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some(name.as_str())).map(|s| s.rect).collect();
        let (x, y) = match use_ {
            PinUse::Ground => (width / 2, 0),
            PinUse::Power => (width / 2, height),
            _ => {
                let terminal = problem.nets.iter().find(|n| n.name == name).and_then(|n| n.terminals.first()).and_then(|g| g.first()).copied();
                let node = terminal.ok_or_else(|| format!("{}: pin {} has no terminal", sticks.file, name))?;
                point(&node)
            }
        };
        labels.push(Label { layer: Layer::Metal1Text, x, y, text: name.clone() });
        pins.push(Pin { name, use_, rects });
    }

    // Label inner nets on a text layer that is no pin, at one of their contacts
    for name in &sticks.labels {
        let node = problem.nets.iter().find(|n| &n.name == name).and_then(|n| n.terminals.first()).and_then(|g| g.first()).copied();
        let node = node.ok_or_else(|| format!("{}: label {} has no contact to sit on", sticks.file, name))?;
        let (x, y) = point(&node);
        labels.push(Label { layer: Layer::Text, x, y, text: name.clone() });
    }

    Ok(Built {
        layout: CellLayout { name: sticks.cell.clone(), width, height, shapes: wiring.shapes, pins, labels },
        passes: routing.passes,
        padding,
    })
}

/// Draws each route: Metal1 and Metal2 wires, and Via1 with its landing pads on both metals.
fn draw_routes(wiring: &mut Wiring, row: &RowGeometry, names: &[String], routing: &router::Routing) {
    let half1 = tech::M1_A.value / 2;
    let half2 = tech::M2_A.value / 2;
    let point = |node: &Node| (row.column_x(node.k), row.track_y(node.j));
    for (index, found) in routing.routes.iter().enumerate() {
        let net = Some(names[index].as_str());
        for (a, b) in &found.edges {
            let ((xa, ya), (xb, yb)) = (point(a), point(b));
            if a.layer != b.layer {
                wiring.add(Layer::Via1, Rect::centred(xa, ya, tech::V1_A.value, tech::V1_A.value), net);
                wiring.add(Layer::Metal1, Rect::centred(xa, ya, row.via_pad_metal1.0, row.via_pad_metal1.1), net);
                wiring.add(Layer::Metal2, Rect::centred(xa, ya, row.via_pad_metal2.0, row.via_pad_metal2.1), net);
            } else if a.layer == 0 {
                wiring.add(Layer::Metal1, Rect::new(xa.min(xb) - half1, ya.min(yb) - half1, xa.max(xb) + half1, ya.max(yb) + half1), net);
            } else {
                wiring.add(Layer::Metal2, Rect::new(xa.min(xb), ya - half2, xa.max(xb), ya + half2), net);
            }
        }
    }
}

/// Pads every piece of Metal1 under M1.d and of Metal2 under M2.d, keeping the spacing to other nets
/// and half the spacing to the cell's sides. Returns one line for each pad drawn.
fn pad_pieces(wiring: &mut Wiring, names: &[String], width: Nm, height: Nm) -> Result<Vec<String>, String> {
    let mut padding = Vec::new();
    let bounds = Rect::new(tech::M1_B.value / 2, 0, width - tech::M1_B.value / 2, height);
    for (layer, rule, spacing) in [(Layer::Metal1, tech::M1_D, tech::M1_B), (Layer::Metal2, tech::M2_D, tech::M2_B)] {
        for name in names {
            loop {
                let own: Vec<Rect> = wiring.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(name)).map(|s| s.rect).collect();
                let others: Vec<Rect> = wiring.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() != Some(name)).map(|s| s.rect).collect();
                let small = touching_groups(&own)
                    .into_iter()
                    .find(|group| union_area(&group.iter().map(|&i| own[i]).collect::<Vec<_>>()) < rule.value as i128);
                let Some(group) = small else { break };
                let piece: Vec<Rect> = group.iter().map(|&i| own[i]).collect();
                let before = union_area(&piece);
                let extra = pad_to_area(&piece, &others, rule.value as i128, spacing.value, bounds).ok_or_else(|| {
                    format!(
                        "{} of net {} is {} um2, under {} ({} um2), and no padding keeps {} to other nets",
                        layer.name(), name, before as f64 / 1e6, rule.name, rule.value as f64 / 1e6, spacing.name
                    )
                })?;
                let mut grown = piece.clone();
                grown.push(extra);
                padding.push(format!(
                    "{} {}: {:.4} um2 padded to {:.4} um2 for {}",
                    layer.name(), name, before as f64 / 1e6, union_area(&grown) as f64 / 1e6, rule.name
                ));
                wiring.add(layer, extra, Some(name));
            }
        }
    }
    Ok(padding)
}

/// Grows one rectangle of a small piece of metal until the piece reaches the minimum area, keeping the
/// spacing to other nets and the bounds. Candidates are tried in a fixed order: each rectangle of the
/// piece, stretched up, down, right, then left.
pub fn pad_to_area(piece: &[Rect], others: &[Rect], min_area: i128, spacing: Nm, bounds: Rect) -> Option<Rect> {
    let area = union_area(piece);
    if area >= min_area {
        return None;
    }
    for rect in piece {
        for direction in 0..4 {
            let mut grow = GRID;
            while grow <= 4000 {
                let candidate = match direction {
                    0 => Rect::new(rect.x0, rect.y1, rect.x1, rect.y1 + grow),
                    1 => Rect::new(rect.x0, rect.y0 - grow, rect.x1, rect.y0),
                    2 => Rect::new(rect.x1, rect.y0, rect.x1 + grow, rect.y1),
                    _ => Rect::new(rect.x0 - grow, rect.y0, rect.x0, rect.y1),
                };
                let fits = bounds.contains(&candidate) && others.iter().all(|o| o.distance(&candidate) >= spacing as f64);
                if !fits {
                    break;
                }
                let mut grown = piece.to_vec();
                grown.push(candidate);
                if union_area(&grown) >= min_area {
                    return Some(candidate);
                }
                grow += GRID;
            }
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::Template;

    fn row() -> RowGeometry {
        let template = Template::from_fixture(include_str!("../tests/fixtures/kit_template.txt")).unwrap();
        RowGeometry::new(&template).unwrap()
    }

    fn voter(name: &str) -> Sticks {
        let path = format!("{}/cells/{name}.sticks", env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(&path).unwrap();
        crate::sticks::parse(&path, &text, &row()).unwrap()
    }

    /// Routes one inner net between two diffusion contacts on track 3, with all other Metal1 blocked and
    /// no horizontal Metal1 on that track, so that the only way is up through Via1, along Metal2 and down.
    fn forced_jog(columns_apart: usize) -> (Wiring, Vec<String>) {
        let row = row();
        let (left, right) = (3, 3 + columns_apart);
        let mut problem = Problem {
            columns: 12,
            tracks: row.tracks,
            metal1_rows: vec![2, 4, 5, 6, 7],
            metal2_rows: METAL2_TRACKS.to_vec(),
            nets: vec![NetSpec { name: "N".into(), pin: false, terminals: vec![vec![Node::m1(left, 3)], vec![Node::m1(right, 3)]] }],
            reserved: BTreeMap::new(),
            blocked: BTreeSet::new(),
        };
        for k in 1..12 {
            for j in 0..=row.tracks {
                if !(j == 3 && (k == left || k == right)) {
                    problem.blocked.insert(Node::m1(k, j));
                }
            }
        }
        let routing = router::route(&problem).unwrap();
        let mut wiring = Wiring { shapes: Vec::new() };
        for k in [left, right] {
            let (x, y) = (row.column_x(k), row.track_y(3));
            wiring.add(Layer::Cont, Rect::centred(x, y, tech::CNT_A.value, tech::CNT_A.value), Some("N"));
            wiring.add(Layer::Metal1, Rect::centred(x, y, row.contact_pad.0, row.contact_pad.1), Some("N"));
        }
        let names = vec!["N".to_string()];
        draw_routes(&mut wiring, &row, &names, &routing);
        (wiring, names)
    }

    fn pieces(wiring: &Wiring, layer: Layer) -> Vec<i128> {
        let rects: Vec<Rect> = wiring.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
        touching_groups(&rects).iter().map(|g| union_area(&g.iter().map(|&i| rects[i]).collect::<Vec<_>>())).collect()
    }

    #[test]
    fn router_m2_jog_meets_m2_area() {
        println!("router: a one-track Metal2 jog comes out at least M2.d (0.144 um2)");
        let (mut wiring, names) = forced_jog(1);
        let wires = wiring.shapes.iter().filter(|s| s.layer == Layer::Metal2).count();
        pad_pieces(&mut wiring, &names, 12 * 480, 3780).unwrap();
        let areas = pieces(&wiring, Layer::Metal2);
        println!("  Metal2 pieces {areas:?} nm2 from {wires} shapes");
        assert_eq!(areas.len(), 1);
        assert!(areas[0] >= tech::M2_D.value as i128);
    }

    #[test]
    fn router_contact_to_via1_keeps_m1_landing() {
        println!("router: a contact straight up to Via1 keeps at least M1.d (0.09 um2) of Metal1");
        let (mut wiring, names) = forced_jog(2);
        let bare = pieces(&wiring, Layer::Metal1);
        println!("  Metal1 pieces before padding {bare:?} nm2");
        assert!(bare.iter().all(|&a| a < tech::M1_D.value as i128), "the case must start under M1.d");
        let padding = pad_pieces(&mut wiring, &names, 12 * 480, 3780).unwrap();
        let padded = pieces(&wiring, Layer::Metal1);
        println!("  after padding {padded:?} nm2: {padding:?}");
        assert_eq!(padded.len(), 2);
        assert!(padded.iter().all(|&a| a >= tech::M1_D.value as i128));
    }

    #[test]
    fn router_keeps_metal2_off_pins() {
        println!("router: no Metal2 of either voter lies over a signal pin's Metal1");
        for name in ["livote_maj3_x1", "livote_maj3n_x1"] {
            let built = build(&voter(name), &row()).unwrap();
            let metal2: Vec<Rect> = built.layout.shapes.iter().filter(|s| s.layer == Layer::Metal2).map(|s| s.rect).collect();
            let pins: Vec<Rect> = built.layout.pins.iter().filter(|p| matches!(p.use_, PinUse::Input | PinUse::Output)).flat_map(|p| p.rects.clone()).collect();
            let over = metal2.iter().filter(|m| pins.iter().any(|p| p.overlaps(m))).count();
            println!("  {name}: {} Metal2 shapes, {} over pins", metal2.len(), over);
            assert_eq!(over, 0);
        }
    }

    #[test]
    fn same_sticks_give_same_gds_bytes() {
        println!("build: each voter routed twice gives the same GDS bytes");
        for name in ["livote_maj3_x1", "livote_maj3n_x1"] {
            let first = crate::gds::to_bytes(&build(&voter(name), &row()).unwrap().layout).unwrap();
            let second = crate::gds::to_bytes(&build(&voter(name), &row()).unwrap().layout).unwrap();
            println!("  {name}: {} bytes", first.len());
            assert_eq!(first, second);
        }
    }

    #[test]
    fn padding_lifts_a_metal2_jog_just_under_the_minimum() {
        println!("padding: a 0.142 um2 Metal2 piece (0.71 x 0.20 um) comes out at least 0.144 um2");
        let piece = [Rect::new(0, 0, 710, 200)];
        let extra = pad_to_area(&piece, &[], tech::M2_D.value as i128, tech::M2_B.value, Rect::new(-5000, -5000, 5000, 5000)).unwrap();
        let area = union_area(&[piece[0], extra]);
        println!("  padded to {} nm2 with {:?}", area, extra);
        assert!(area >= 144_000);
        assert!(area < 144_000 + 710 * GRID as i128);
    }

    #[test]
    fn padding_keeps_its_distance_to_other_nets() {
        println!("padding: a pad hemmed in above and below grows sideways, away from the other nets");
        let piece = [Rect::new(0, 0, 290, 210)];
        let others = [Rect::new(-200, 390, 900, 550), Rect::new(-200, -340, 900, -180)];
        let extra = pad_to_area(&piece, &others, tech::M1_D.value as i128, tech::M1_B.value, Rect::new(-5000, -5000, 5000, 5000)).unwrap();
        assert!(others.iter().all(|o| o.distance(&extra) >= 180.0));
        assert!(union_area(&[piece[0], extra]) >= 90_000);
        assert_eq!(extra.y0, 0);
    }

    #[test]
    fn padding_fails_where_nothing_fits() {
        println!("padding: a pad boxed in on every side gets no padding");
        let piece = [Rect::new(0, 0, 290, 210)];
        let others = [Rect::new(-500, 300, 800, 460), Rect::new(-500, -250, 800, -90), Rect::new(400, -250, 560, 460), Rect::new(-300, -250, -140, 460)];
        assert_eq!(pad_to_area(&piece, &others, tech::M1_D.value as i128, tech::M1_B.value, Rect::new(-5000, -5000, 5000, 5000)), None);
    }
}
