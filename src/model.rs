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
    /// The flip-flop of a sequential cell; its output pins then carry no combinational arcs.
    pub sequential: Option<Sequential>,
    pub stats: RunStats,
}

/// Delay, transition and internal energy tables of one arc of a flip-flop (ns, ns, pJ).
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeTables {
    pub cell: Table,
    pub transition: Table,
    pub power: Table,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ConstraintKind {
    SetupRising,
    HoldRising,
    RecoveryRising,
    RemovalRising,
}

impl ConstraintKind {
    pub fn liberty(&self) -> &'static str {
        match self {
            ConstraintKind::SetupRising => "setup_rising",
            ConstraintKind::HoldRising => "hold_rising",
            ConstraintKind::RecoveryRising => "recovery_rising",
            ConstraintKind::RemovalRising => "removal_rising",
        }
    }
}

/// A timing check of `pin` against the rising edge of `related_pin`, in ns. index_1 is the constrained
/// pin's transition, index_2 the related pin's. rise_constraint holds for a rising pin, fall for a falling
/// one; a recovery or removal of an active-low clear has only the rising side.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    pub pin: String,
    pub related_pin: String,
    pub kind: ConstraintKind,
    pub rise: Option<Table>,
    pub fall: Option<Table>,
}

/// Least pulse widths in ns: a clock high and low, a clear at its active level.
#[derive(Clone, Debug, PartialEq)]
pub struct PulseWidth {
    pub pin: String,
    pub high: Option<f64>,
    pub low: Option<f64>,
}

/// A rising-edge flip-flop in Liberty's terms, with its arcs to the output.
#[derive(Clone, Debug, PartialEq)]
pub struct Sequential {
    /// State variable, as in `ff (IQ, IQN)`.
    pub state: String,
    pub clocked_on: String,
    pub next_state: String,
    /// Such as "!RESET_B".
    pub clear: Option<String>,
    pub clock: String,
    pub output: String,
    /// rising_edge arc from the clock: output rising and falling.
    pub clock_rise: EdgeTables,
    pub clock_fall: EdgeTables,
    /// clear arc from the clear pin: the output falls.
    pub clear_pin: Option<String>,
    pub clear_fall: Option<EdgeTables>,
    pub constraints: Vec<Constraint>,
    pub pulse_widths: Vec<PulseWidth>,
    /// Energy of a clock edge that leaves the output as it is, in pJ, per clock transition index.
    pub clock_rise_energy: Vec<f64>,
    pub clock_fall_energy: Vec<f64>,
}

/// The kit's slew points used for constraint tables: the ends and the middle of SLEW_INDEX.
pub const CONSTRAINT_INDEX: [f64; 3] = [0.0186, 0.3294, 2.5074];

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
