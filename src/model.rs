// Timing and power model of a characterised library

/// A process, voltage and temperature corner of the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    /// Model section suffix: tt, ss or ff.
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// A 2-D table: index_1 is the input transition (ns), index_2 the output load (pF).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] at index_1[i], index_2[j]: ns for delays and slews, pJ for energies.
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// A combinational arc from one input to one output, with the slowest side state at each point.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// Internal energy per output edge, less the load's C V^2 on the rising edge and less leakage.
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    /// pF, the larger of the rise and fall values.
    pub capacitance: f64,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OutputPin {
    pub name: String,
    /// Liberty syntax: ! & | ^ and parentheses.
    pub function: String,
    /// pF, the largest load of the table index.
    pub max_capacitance: f64,
    pub arcs: Vec<Arc>,
}

/// Leakage in one input state; `when` in Liberty syntax, such as "A&!B&C".
#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String,
    /// pW
    pub value: f64,
}

/// Effort spent on one cell at one corner.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct RunStats {
    pub transients: usize,
    pub cpu_seconds: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellModel {
    pub name: String,
    /// um2
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub leakage: Vec<Leakage>,
    /// pW, the mean over all input states.
    pub cell_leakage: f64,
    pub stats: RunStats,
}

/// One whole library at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryModel {
    /// Library name, such as livote_typ_1p20V_25C.
    pub name: String,
    pub corner: Corner,
    pub cells: Vec<CellModel>,
}

/// The kit's 7 x 7 indices (sg13g2_stdcell, template TIMING_DELAY_7x7ds1).
pub const SLEW_INDEX: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
pub const LOAD_INDEX: [f64; 7] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];

/// Thresholds stated in the Liberty header, as shares of the supply.
pub const DELAY_THRESHOLD: f64 = 0.5;
pub const SLEW_LOWER: f64 = 0.2;
pub const SLEW_UPPER: f64 = 0.8;
/// The slew index is the 20 to 80 % time, with slew_derate_from_library 1, so a straight input ramp
/// runs from rail to rail in slew / 0.6.
pub const SLEW_DERATE: f64 = 1.0;
