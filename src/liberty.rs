// Liberty writer and reader

use std::collections::HashSet;
use std::fmt::Write;

use crate::logic;
use crate::model::{
    Arc, CellModel, Corner, InputPin, Leakage, LibraryModel, OutputPin, RunStats, Sense, Table, DELAY_THRESHOLD,
    LOAD_INDEX, SLEW_DERATE, SLEW_INDEX, SLEW_LOWER, SLEW_UPPER,
};

const DELAY_TEMPLATE: &str = "TIMING_DELAY_7x7";
const POWER_TEMPLATE: &str = "POWER_7x7";
const DELAY_VARIABLES: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];
const POWER_VARIABLES: [&str; 2] = ["input_transition_time", "total_output_net_capacitance"];

/// Opening words of the C comment that carries the corner name and model section.
const CORNER_TAG: &str = "livote corner";

/// The Liberty text of a whole library at one corner, byte-identical for the same model.
pub fn write_liberty(library: &LibraryModel, generator: &str) -> Result<String, String> {
    check_library(library)?;
    if generator.is_empty() || generator.contains(['"', '\n', '\\']) {
        return Err(format!("generator {:?} cannot be written to a Liberty string", generator));
    }
    let corner = &library.corner;
    let mut out = String::new();

    // Write the header
    writeln!(out, "library ({}) {{", library.name).unwrap();
    writeln!(out, "  comment : \"Written by {}\";", generator).unwrap();
    // Liberty has no attribute for the model section, so the corner name and process travel in a
    // comment that STA tools skip and read_liberty requires.
    writeln!(out, "  /* {} {}, process {} */", CORNER_TAG, corner.name, corner.process).unwrap();
    writeln!(out, "  delay_model : table_lookup;").unwrap();
    writeln!(out, "  capacitive_load_unit (1,pf);").unwrap();
    for (name, value, quoted) in fixed_header() {
        if quoted {
            writeln!(out, "  {} : \"{}\";", name, value).unwrap();
        } else {
            writeln!(out, "  {} : {};", name, value).unwrap();
        }
    }

    // Write the corner exactly, because it names the characterisation run
    writeln!(out, "  nom_temperature : {};", corner.temp).unwrap();
    writeln!(out, "  nom_voltage : {};", corner.vdd).unwrap();
    writeln!(out, "  operating_conditions ({}) {{", library.name).unwrap();
    writeln!(out, "    process : 1;").unwrap();
    writeln!(out, "    temperature : {};", corner.temp).unwrap();
    writeln!(out, "    voltage : {};", corner.vdd).unwrap();
    writeln!(out, "  }}").unwrap();
    writeln!(out, "  default_operating_conditions : {};", library.name).unwrap();
    writeln!(out, "  default_max_transition : {};", number(max_transition())).unwrap();

    // Write the templates
    write_template(&mut out, "lu_table_template", DELAY_TEMPLATE, DELAY_VARIABLES);
    write_template(&mut out, "power_lut_template", POWER_TEMPLATE, POWER_VARIABLES);

    for cell in &library.cells {
        write_cell(&mut out, cell);
    }
    writeln!(out, "}}").unwrap();
    Ok(out)
}

/// Reads back the subset of Liberty that write_liberty writes; run statistics come back empty.
pub fn read_liberty(text: &str) -> Result<LibraryModel, String> {
    let lexed = lex(text)?;
    let mut parser = Parser { tokens: lexed.tokens, at: 0, last_line: lexed.last_line };
    let items = parser.items(None)?;

    // Find the single library group
    let mut libraries = Vec::new();
    for item in &items {
        match item {
            Item::Group(group) if group.kind == "library" => libraries.push(group),
            other => return Err(format!("line {}: unexpected {} outside the library", other.line(), other.describe())),
        }
    }
    let library = match libraries.as_slice() {
        [library] => *library,
        [] => return Err(format!("line {}: no library group", lexed.last_line)),
        [_, second, ..] => return Err(format!("line {}: a second library group", second.line)),
    };

    let model = read_library(library, &lexed.comments)?;
    check_library(&model)?;
    Ok(model)
}

/// Six significant digits, in the form of C's %g as the kit's Liberty uses it.
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{:.5e}", value);
    let (mantissa, exponent) = scientific.split_once('e').expect("Rust writes an exponent");
    let exponent: i32 = exponent.parse().expect("Rust writes an integer exponent");
    if !(-4..6).contains(&exponent) {
        let sign = if exponent < 0 { '-' } else { '+' };
        format!("{}e{}{:02}", trim_zeros(mantissa), sign, exponent.abs())
    } else {
        trim_zeros(&format!("{:.*}", (5 - exponent) as usize, value))
    }
}

fn trim_zeros(text: &str) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text.to_string()
    }
}

fn max_transition() -> f64 {
    SLEW_INDEX[SLEW_INDEX.len() - 1]
}

/// Header attributes that never change: name, value and whether the value is quoted.
fn fixed_header() -> Vec<(&'static str, String, bool)> {
    let percent = |share: f64| number(share * 100.0);
    vec![
        ("current_unit", "1uA".to_string(), true),
        ("leakage_power_unit", "1pW".to_string(), true),
        ("time_unit", "1ns".to_string(), true),
        ("voltage_unit", "1V".to_string(), true),
        ("pulling_resistance_unit", "1kohm".to_string(), true),
        ("input_threshold_pct_fall", percent(DELAY_THRESHOLD), false),
        ("input_threshold_pct_rise", percent(DELAY_THRESHOLD), false),
        ("output_threshold_pct_fall", percent(DELAY_THRESHOLD), false),
        ("output_threshold_pct_rise", percent(DELAY_THRESHOLD), false),
        ("slew_lower_threshold_pct_fall", percent(SLEW_LOWER), false),
        ("slew_lower_threshold_pct_rise", percent(SLEW_LOWER), false),
        ("slew_upper_threshold_pct_fall", percent(SLEW_UPPER), false),
        ("slew_upper_threshold_pct_rise", percent(SLEW_UPPER), false),
        ("slew_derate_from_library", number(SLEW_DERATE), false),
        ("nom_process", "1".to_string(), false),
    ]
}

fn index_text(index: &[f64]) -> String {
    index.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

fn write_template(out: &mut String, kind: &str, name: &str, variables: [&str; 2]) {
    writeln!(out, "  {} ({}) {{", kind, name).unwrap();
    writeln!(out, "    variable_1 : {};", variables[0]).unwrap();
    writeln!(out, "    variable_2 : {};", variables[1]).unwrap();
    writeln!(out, "    index_1 (\"{}\");", index_text(&SLEW_INDEX)).unwrap();
    writeln!(out, "    index_2 (\"{}\");", index_text(&LOAD_INDEX)).unwrap();
    writeln!(out, "  }}").unwrap();
}

fn write_cell(out: &mut String, cell: &CellModel) {
    writeln!(out, "  cell ({}) {{", cell.name).unwrap();
    writeln!(out, "    area : {};", number(cell.area)).unwrap();
    writeln!(out, "    cell_leakage_power : {};", number(cell.cell_leakage)).unwrap();
    for leakage in &cell.leakage {
        writeln!(out, "    leakage_power () {{").unwrap();
        writeln!(out, "      value : {};", number(leakage.value)).unwrap();
        writeln!(out, "      when : \"{}\";", leakage.when).unwrap();
        writeln!(out, "    }}").unwrap();
    }

    // Write the inputs
    for pin in &cell.inputs {
        writeln!(out, "    pin ({}) {{", pin.name).unwrap();
        writeln!(out, "      direction : \"input\";").unwrap();
        writeln!(out, "      capacitance : {};", number(pin.capacitance)).unwrap();
        writeln!(out, "      rise_capacitance : {};", number(pin.rise_capacitance)).unwrap();
        writeln!(out, "      fall_capacitance : {};", number(pin.fall_capacitance)).unwrap();
        writeln!(out, "      max_transition : {};", number(max_transition())).unwrap();
        writeln!(out, "    }}").unwrap();
    }

    // Write the outputs, timing groups ahead of power groups as in the kit
    for pin in &cell.outputs {
        writeln!(out, "    pin ({}) {{", pin.name).unwrap();
        writeln!(out, "      direction : \"output\";").unwrap();
        writeln!(out, "      function : \"{}\";", pin.function).unwrap();
        writeln!(out, "      max_capacitance : {};", number(pin.max_capacitance)).unwrap();
        for arc in &pin.arcs {
            writeln!(out, "      timing () {{").unwrap();
            writeln!(out, "        related_pin : \"{}\";", arc.related_pin).unwrap();
            writeln!(out, "        timing_sense : {};", arc.sense.liberty()).unwrap();
            writeln!(out, "        timing_type : combinational;").unwrap();
            write_table(out, "cell_rise", DELAY_TEMPLATE, &arc.cell_rise);
            write_table(out, "rise_transition", DELAY_TEMPLATE, &arc.rise_transition);
            write_table(out, "cell_fall", DELAY_TEMPLATE, &arc.cell_fall);
            write_table(out, "fall_transition", DELAY_TEMPLATE, &arc.fall_transition);
            writeln!(out, "      }}").unwrap();
        }
        for arc in &pin.arcs {
            writeln!(out, "      internal_power () {{").unwrap();
            writeln!(out, "        related_pin : \"{}\";", arc.related_pin).unwrap();
            write_table(out, "rise_power", POWER_TEMPLATE, &arc.rise_power);
            write_table(out, "fall_power", POWER_TEMPLATE, &arc.fall_power);
            writeln!(out, "      }}").unwrap();
        }
        writeln!(out, "    }}").unwrap();
    }
    writeln!(out, "  }}").unwrap();
}

fn write_table(out: &mut String, kind: &str, template: &str, table: &Table) {
    let pad = " ".repeat(8);
    writeln!(out, "{}{} ({}) {{", pad, kind, template).unwrap();
    writeln!(out, "{}  index_1 (\"{}\");", pad, index_text(&table.index_1)).unwrap();
    writeln!(out, "{}  index_2 (\"{}\");", pad, index_text(&table.index_2)).unwrap();
    writeln!(out, "{}  values ( \\", pad).unwrap();
    for (row, values) in table.values.iter().enumerate() {
        let separator = if row + 1 < table.values.len() { ", \\" } else { " \\" };
        writeln!(out, "{}    \"{}\"{}", pad, index_text(values), separator).unwrap();
    }
    writeln!(out, "{}  );", pad).unwrap();
    writeln!(out, "{}}}", pad).unwrap();
}

// Model checks shared by the writer and the reader

fn check_name(kind: &str, name: &str) -> Result<(), String> {
    let good = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !good {
        return Err(format!("{} name {:?} cannot be written to Liberty", kind, name));
    }
    Ok(())
}

fn check_value(value: f64, what: impl Fn() -> String) -> Result<(), String> {
    if !value.is_finite() {
        return Err(format!("{} is {}", what(), value));
    }
    Ok(())
}

fn check_library(library: &LibraryModel) -> Result<(), String> {
    check_name("library", &library.name)?;
    let corner = &library.corner;
    check_name("corner", &corner.name)?;
    check_name("process", &corner.process)?;
    check_value(corner.vdd, || format!("corner {} supply", corner.name))?;
    check_value(corner.temp, || format!("corner {} temperature", corner.name))?;

    let mut names = HashSet::new();
    for cell in &library.cells {
        if !names.insert(cell.name.as_str()) {
            return Err(format!("library {} has cell {} twice", library.name, cell.name));
        }
        check_cell(cell)?;
    }
    Ok(())
}

fn check_cell(cell: &CellModel) -> Result<(), String> {
    let name = &cell.name;
    check_name("cell", name)?;
    if cell.inputs.is_empty() {
        return Err(format!("cell {} has no inputs", name));
    }
    check_value(cell.area, || format!("cell {} area", name))?;
    check_value(cell.cell_leakage, || format!("cell {} cell_leakage_power", name))?;

    // Check pin names
    let mut pins = HashSet::new();
    let all_names = cell.inputs.iter().map(|pin| &pin.name).chain(cell.outputs.iter().map(|pin| &pin.name));
    for pin in all_names {
        check_name("pin", pin)?;
        if !pins.insert(pin.as_str()) {
            return Err(format!("cell {} has pin {} twice", name, pin));
        }
    }
    let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.name.clone()).collect();

    for leakage in &cell.leakage {
        check_value(leakage.value, || format!("cell {} leakage when {}", name, leakage.when))?;
        check_function(&leakage.when, &inputs, || format!("cell {} leakage condition", name))?;
    }
    for pin in &cell.inputs {
        let what = |attribute: &str| format!("cell {} pin {} {}", name, pin.name, attribute);
        check_value(pin.capacitance, || what("capacitance"))?;
        check_value(pin.rise_capacitance, || what("rise_capacitance"))?;
        check_value(pin.fall_capacitance, || what("fall_capacitance"))?;
    }

    for pin in &cell.outputs {
        check_function(&pin.function, &inputs, || format!("cell {} pin {} function", name, pin.name))?;
        check_value(pin.max_capacitance, || format!("cell {} pin {} max_capacitance", name, pin.name))?;
        if pin.arcs.is_empty() {
            return Err(format!("cell {} pin {} has no timing arcs", name, pin.name));
        }
        let mut related = HashSet::new();
        for arc in &pin.arcs {
            let place = format!("cell {} pin {} arc from {}", name, pin.name, arc.related_pin);
            if !inputs.contains(&arc.related_pin) {
                return Err(format!("{}: {} is not an input", place, arc.related_pin));
            }
            if !related.insert(arc.related_pin.as_str()) {
                return Err(format!("{}: the arc is given twice", place));
            }
            check_table(&arc.cell_rise, &place, "cell_rise", true)?;
            check_table(&arc.rise_transition, &place, "rise_transition", true)?;
            check_table(&arc.cell_fall, &place, "cell_fall", true)?;
            check_table(&arc.fall_transition, &place, "fall_transition", true)?;
            check_table(&arc.rise_power, &place, "rise_power", false)?;
            check_table(&arc.fall_power, &place, "fall_power", false)?;
        }
    }
    Ok(())
}

fn check_function(text: &str, inputs: &[String], what: impl Fn() -> String) -> Result<(), String> {
    let expr = logic::parse(text).map_err(|error| format!("{}: {}", what(), error))?;
    for variable in expr.variables() {
        if !inputs.contains(&variable) {
            return Err(format!("{} {:?} uses {}, which is not an input", what(), text, variable));
        }
    }
    Ok(())
}

fn check_table(table: &Table, place: &str, kind: &str, delay: bool) -> Result<(), String> {
    // Check the indices
    for (index, name) in [(&table.index_1, "index_1"), (&table.index_2, "index_2")] {
        if index.is_empty() {
            return Err(format!("{}: {} has an empty {}", place, kind, name));
        }
        for (at, value) in index.iter().enumerate() {
            check_value(*value, || format!("{}: {} {}[{}]", place, kind, name, at))?;
            if at > 0 && *value <= index[at - 1] {
                return Err(format!("{}: {} {} does not rise at [{}]", place, kind, name, at));
            }
        }
    }

    // Check the values
    if table.values.len() != table.index_1.len() {
        return Err(format!(
            "{}: {} has {} rows for {} index_1 points",
            place,
            kind,
            table.values.len(),
            table.index_1.len()
        ));
    }
    for (row, values) in table.values.iter().enumerate() {
        if values.len() != table.index_2.len() {
            return Err(format!(
                "{}: {} row {} has {} values for {} index_2 points",
                place,
                kind,
                row,
                values.len(),
                table.index_2.len()
            ));
        }
        for (column, value) in values.iter().enumerate() {
            check_value(*value, || format!("{}: {} value at [{}][{}]", place, kind, row, column))?;
            if delay && *value < 0.0 {
                return Err(format!("{}: {} value at [{}][{}] is negative ({})", place, kind, row, column, value));
            }
        }
    }
    Ok(())
}

// Tokens

#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Word,
    Text,
    Open,
    Close,
    Begin,
    End,
    Colon,
    Semicolon,
    Comma,
}

struct Token {
    kind: Kind,
    text: String,
    line: usize,
}

struct Lexed {
    tokens: Vec<Token>,
    comments: Vec<(String, usize)>,
    last_line: usize,
}

fn is_word_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '.' | '-' | '+')
}

fn lex(text: &str) -> Result<Lexed, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut comments = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        let punctuation = match c {
            '(' => Some(Kind::Open),
            ')' => Some(Kind::Close),
            '{' => Some(Kind::Begin),
            '}' => Some(Kind::End),
            ':' => Some(Kind::Colon),
            ';' => Some(Kind::Semicolon),
            ',' => Some(Kind::Comma),
            _ => None,
        };
        if let Some(kind) = punctuation {
            tokens.push(Token { kind, text: c.to_string(), line });
            at += 1;
        } else if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '\\' {
            // Accept a backslash only where it continues a line
            let mut next = at + 1;
            while next < chars.len() && matches!(chars[next], ' ' | '\t' | '\r') {
                next += 1;
            }
            if next < chars.len() && chars[next] != '\n' {
                return Err(format!("line {}: stray '\\'", line));
            }
            at = next;
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let start_line = line;
            let mut end = at + 2;
            while end + 1 < chars.len() && !(chars[end] == '*' && chars[end + 1] == '/') {
                if chars[end] == '\n' {
                    line += 1;
                }
                end += 1;
            }
            if end + 1 >= chars.len() {
                return Err(format!("line {}: comment is not closed", start_line));
            }
            comments.push((chars[at + 2..end].iter().collect::<String>().trim().to_string(), start_line));
            at = end + 2;
        } else if c == '"' {
            let mut end = at + 1;
            while end < chars.len() && chars[end] != '"' && chars[end] != '\n' {
                end += 1;
            }
            if end >= chars.len() || chars[end] != '"' {
                return Err(format!("line {}: string is not closed", line));
            }
            tokens.push(Token { kind: Kind::Text, text: chars[at + 1..end].iter().collect(), line });
            at = end + 1;
        } else if is_word_char(c) {
            let mut end = at;
            while end < chars.len() && is_word_char(chars[end]) {
                end += 1;
            }
            tokens.push(Token { kind: Kind::Word, text: chars[at..end].iter().collect(), line });
            at = end;
        } else {
            return Err(format!("line {}: unexpected character {:?}", line, c));
        }
    }
    Ok(Lexed { tokens, comments, last_line: text.lines().count().max(1) })
}

// Statements

struct Group {
    kind: String,
    args: Vec<String>,
    line: usize,
    items: Vec<Item>,
}

/// Arguments of a complex attribute, each with its line.
type Args = Vec<(String, usize)>;

enum Item {
    Simple { name: String, value: String, line: usize },
    Complex { name: String, args: Args, line: usize },
    Group(Group),
}

impl Item {
    fn line(&self) -> usize {
        match self {
            Item::Simple { line, .. } | Item::Complex { line, .. } => *line,
            Item::Group(group) => group.line,
        }
    }

    fn describe(&self) -> String {
        match self {
            Item::Simple { name, .. } => format!("attribute {}", name),
            Item::Complex { name, .. } => format!("attribute {}", name),
            Item::Group(group) => format!("group {}", group.describe()),
        }
    }
}

impl Group {
    fn describe(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }

    fn single_arg(&self) -> Result<&str, String> {
        match self.args.as_slice() {
            [arg] => Ok(arg),
            _ => Err(format!("line {}: {} needs exactly one name", self.line, self.describe())),
        }
    }
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
    last_line: usize,
}

impl Parser {
    fn next(&mut self, expected: &str) -> Result<&Token, String> {
        match self.tokens.get(self.at) {
            Some(token) => {
                self.at += 1;
                Ok(token)
            }
            None => Err(format!("line {}: file ends where {} was expected", self.last_line, expected)),
        }
    }

    fn items(&mut self, open: Option<(&str, usize)>) -> Result<Vec<Item>, String> {
        let mut items = Vec::new();
        loop {
            let Some(token) = self.tokens.get(self.at) else {
                return match open {
                    Some((group, line)) => {
                        Err(format!("line {}: file ends inside {} opened at line {}", self.last_line, group, line))
                    }
                    None => Ok(items),
                };
            };
            let line = token.line;
            match token.kind {
                Kind::End if open.is_some() => {
                    self.at += 1;
                    return Ok(items);
                }
                Kind::Word => {}
                _ => return Err(format!("line {}: unexpected '{}'", line, token.text)),
            }
            let name = token.text.clone();
            self.at += 1;

            // Read a simple attribute
            let after = self.next("':' or '('")?;
            if after.kind == Kind::Colon {
                let value = self.next("a value")?;
                if !matches!(value.kind, Kind::Word | Kind::Text) {
                    return Err(format!("line {}: attribute {} has no value", value.line, name));
                }
                let value = value.text.clone();
                self.semicolon(&name)?;
                items.push(Item::Simple { name, value, line });
                continue;
            }
            if after.kind != Kind::Open {
                return Err(format!("line {}: expected ':' or '(' after {}", after.line, name));
            }

            // Read the arguments of a group or complex attribute
            let mut args = Vec::new();
            if self.tokens.get(self.at).map(|token| token.kind) == Some(Kind::Close) {
                self.at += 1;
            } else {
                loop {
                    let arg = self.next("an argument")?;
                    if !matches!(arg.kind, Kind::Word | Kind::Text) {
                        return Err(format!(
                            "line {}: unexpected '{}' in the arguments of {}",
                            arg.line, arg.text, name
                        ));
                    }
                    args.push((arg.text.clone(), arg.line));
                    let separator = self.next("',' or ')'")?;
                    match separator.kind {
                        Kind::Comma => continue,
                        Kind::Close => break,
                        _ => {
                            return Err(format!(
                                "line {}: unexpected '{}' in the arguments of {}",
                                separator.line, separator.text, name
                            ))
                        }
                    }
                }
            }

            let after = self.next("'{' or ';'")?;
            match after.kind {
                Kind::Begin => {
                    let args: Vec<String> = args.into_iter().map(|(arg, _)| arg).collect();
                    let describe = format!("{} ({})", name, args.join(", "));
                    let inner = self.items(Some((&describe, line)))?;
                    items.push(Item::Group(Group { kind: name, args, line, items: inner }));
                }
                Kind::Semicolon => items.push(Item::Complex { name, args, line }),
                _ => return Err(format!("line {}: expected '{{' or ';' after {} (...)", after.line, name)),
            }
        }
    }

    fn semicolon(&mut self, name: &str) -> Result<(), String> {
        let token = self.next("';'")?;
        if token.kind != Kind::Semicolon {
            return Err(format!("line {}: expected ';' after attribute {}", token.line, name));
        }
        Ok(())
    }
}

// Interpretation

fn parse_number(text: &str, line: usize, what: &str) -> Result<f64, String> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("line {}: garbled number {:?} in {}", line, text.trim(), what)),
    }
}

fn parse_numbers(text: &str, line: usize, what: &str) -> Result<Vec<f64>, String> {
    text.split(',').map(|part| parse_number(part, line, what)).collect()
}

/// The items of one group, each to be taken once; anything left over is an error.
struct Scope<'a> {
    group: &'a Group,
    used: Vec<bool>,
}

impl<'a> Scope<'a> {
    fn new(group: &'a Group) -> Self {
        Scope { group, used: vec![false; group.items.len()] }
    }

    fn missing(&self, what: &str) -> String {
        format!("line {}: {} has no {}", self.group.line, self.group.describe(), what)
    }

    fn attribute(&mut self, wanted: &str) -> Result<(&'a str, usize), String> {
        for (at, item) in self.group.items.iter().enumerate() {
            if let Item::Simple { name, value, line } = item {
                if name == wanted && !self.used[at] {
                    self.used[at] = true;
                    return Ok((value, *line));
                }
            }
        }
        Err(self.missing(&format!("attribute {}", wanted)))
    }

    fn number(&mut self, wanted: &str) -> Result<f64, String> {
        let (value, line) = self.attribute(wanted)?;
        parse_number(value, line, wanted)
    }

    fn expect(&mut self, wanted: &str, expected: &str) -> Result<(), String> {
        let (value, line) = self.attribute(wanted)?;
        if value != expected {
            return Err(format!("line {}: {} is {:?}, expected {:?}", line, wanted, value, expected));
        }
        Ok(())
    }

    fn complex(&mut self, wanted: &str) -> Result<(&'a Args, usize), String> {
        for (at, item) in self.group.items.iter().enumerate() {
            if let Item::Complex { name, args, line } = item {
                if name == wanted && !self.used[at] {
                    self.used[at] = true;
                    return Ok((args, *line));
                }
            }
        }
        Err(self.missing(&format!("attribute {}", wanted)))
    }

    /// The numbers of a complex attribute holding one quoted list, such as index_1.
    fn list(&mut self, wanted: &str) -> Result<Vec<f64>, String> {
        let (args, line) = self.complex(wanted)?;
        match (args.as_slice(), line) {
            ([(text, line)], _) => parse_numbers(text, *line, wanted),
            (_, line) => Err(format!("line {}: {} needs exactly one list", line, wanted)),
        }
    }

    fn groups(&mut self, wanted: &str) -> Vec<&'a Group> {
        let mut found = Vec::new();
        for (at, item) in self.group.items.iter().enumerate() {
            if let Item::Group(group) = item {
                if group.kind == wanted {
                    self.used[at] = true;
                    found.push(group);
                }
            }
        }
        found
    }

    fn group(&mut self, wanted: &str) -> Result<&'a Group, String> {
        match self.groups(wanted).as_slice() {
            [group] => Ok(group),
            [] => Err(self.missing(&format!("group {}", wanted))),
            [_, second, ..] => {
                Err(format!("line {}: a second {} group in {}", second.line, wanted, self.group.describe()))
            }
        }
    }

    fn finish(&self) -> Result<(), String> {
        for (at, item) in self.group.items.iter().enumerate() {
            if !self.used[at] {
                return Err(format!(
                    "line {}: unexpected {} in {}",
                    item.line(),
                    item.describe(),
                    self.group.describe()
                ));
            }
        }
        Ok(())
    }
}

fn read_library(group: &Group, comments: &[(String, usize)]) -> Result<LibraryModel, String> {
    let name = group.single_arg()?.to_string();
    let mut scope = Scope::new(group);

    // Check the fixed header
    scope.attribute("comment")?;
    scope.expect("delay_model", "table_lookup")?;
    let (unit, line) = scope.complex("capacitive_load_unit")?;
    let unit: Vec<&str> = unit.iter().map(|(arg, _)| arg.as_str()).collect();
    if unit != ["1", "pf"] {
        return Err(format!("line {}: capacitive_load_unit is {:?}, expected (1,pf)", line, unit));
    }
    for (attribute, value, _) in fixed_header() {
        scope.expect(attribute, &value)?;
    }

    // Read the corner
    let temp = scope.number("nom_temperature")?;
    let vdd = scope.number("nom_voltage")?;
    let conditions = scope.group("operating_conditions")?;
    if conditions.single_arg()? != name {
        return Err(format!("line {}: operating_conditions must be named {}", conditions.line, name));
    }
    let mut inner = Scope::new(conditions);
    inner.expect("process", "1")?;
    for (attribute, nominal) in [("temperature", temp), ("voltage", vdd)] {
        if inner.number(attribute)? != nominal {
            return Err(format!(
                "line {}: operating_conditions {} differs from the nominal",
                conditions.line, attribute
            ));
        }
    }
    inner.finish()?;
    scope.expect("default_operating_conditions", &name)?;
    scope.expect("default_max_transition", &number(max_transition()))?;
    let (corner_name, process) = corner_comment(comments, group.line)?;

    // Check the templates
    read_template(scope.group("lu_table_template")?, DELAY_TEMPLATE, DELAY_VARIABLES)?;
    read_template(scope.group("power_lut_template")?, POWER_TEMPLATE, POWER_VARIABLES)?;

    let mut cells = Vec::new();
    for cell in scope.groups("cell") {
        cells.push(read_cell(cell)?);
    }
    scope.finish()?;
    Ok(LibraryModel { name, corner: Corner { name: corner_name, process, vdd, temp }, cells })
}

fn corner_comment(comments: &[(String, usize)], library_line: usize) -> Result<(String, String), String> {
    let tagged: Vec<&(String, usize)> = comments.iter().filter(|(text, _)| text.starts_with(CORNER_TAG)).collect();
    let (text, line) = match tagged.as_slice() {
        [one] => *one,
        [] => return Err(format!("line {}: library has no /* {} ... */ comment", library_line, CORNER_TAG)),
        [_, second, ..] => return Err(format!("line {}: a second {} comment", second.1, CORNER_TAG)),
    };
    let rest = text[CORNER_TAG.len()..].trim();
    match rest.split_once(", process ") {
        Some((name, process)) if !name.trim().is_empty() && !process.trim().is_empty() => {
            Ok((name.trim().to_string(), process.trim().to_string()))
        }
        _ => Err(format!("line {}: corner comment {:?} lacks a name and process", line, text)),
    }
}

fn read_template(group: &Group, name: &str, variables: [&str; 2]) -> Result<(), String> {
    if group.single_arg()? != name {
        return Err(format!("line {}: {} should be named {}", group.line, group.kind, name));
    }
    let mut scope = Scope::new(group);
    scope.expect("variable_1", variables[0])?;
    scope.expect("variable_2", variables[1])?;
    for (attribute, kit) in [("index_1", &SLEW_INDEX[..]), ("index_2", &LOAD_INDEX[..])] {
        if scope.list(attribute)? != kit {
            return Err(format!("line {}: {} {} differs from the kit's index", group.line, name, attribute));
        }
    }
    scope.finish()
}

fn read_cell(group: &Group) -> Result<CellModel, String> {
    let name = group.single_arg()?.to_string();
    let mut scope = Scope::new(group);
    let area = scope.number("area")?;
    let cell_leakage = scope.number("cell_leakage_power")?;

    // Read the leakage states
    let mut leakage = Vec::new();
    for state in scope.groups("leakage_power") {
        if !state.args.is_empty() {
            return Err(format!("line {}: leakage_power takes no name", state.line));
        }
        let mut inner = Scope::new(state);
        let value = inner.number("value")?;
        let when = inner.attribute("when")?.0.to_string();
        inner.finish()?;
        leakage.push(Leakage { when, value });
    }

    // Read the pins in their order
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in scope.groups("pin") {
        let pin_name = pin.single_arg()?.to_string();
        let mut inner = Scope::new(pin);
        let (direction, line) = inner.attribute("direction")?;
        match direction {
            "input" => {
                let capacitance = inner.number("capacitance")?;
                let rise_capacitance = inner.number("rise_capacitance")?;
                let fall_capacitance = inner.number("fall_capacitance")?;
                inner.expect("max_transition", &number(max_transition()))?;
                inputs.push(InputPin { name: pin_name, capacitance, rise_capacitance, fall_capacitance });
            }
            "output" => outputs.push(read_output(&mut inner, pin_name)?),
            other => return Err(format!("line {}: pin direction {:?} is not input or output", line, other)),
        }
        inner.finish()?;
    }
    scope.finish()?;

    Ok(CellModel { name, area, inputs, outputs, leakage, cell_leakage, stats: RunStats::default() })
}

fn read_output(scope: &mut Scope, name: String) -> Result<OutputPin, String> {
    let function = scope.attribute("function")?.0.to_string();
    let max_capacitance = scope.number("max_capacitance")?;
    let timings = scope.groups("timing");
    let powers = scope.groups("internal_power");
    if timings.len() != powers.len() {
        return Err(format!(
            "line {}: pin ({}) has {} timing and {} internal_power groups",
            scope.group.line,
            name,
            timings.len(),
            powers.len()
        ));
    }

    // Pair each timing group with its power group
    let mut arcs = Vec::new();
    for (timing, power) in timings.into_iter().zip(powers) {
        for group in [timing, power] {
            if !group.args.is_empty() {
                return Err(format!("line {}: {} takes no name", group.line, group.kind));
            }
        }
        let mut inner = Scope::new(timing);
        let related_pin = inner.attribute("related_pin")?.0.to_string();
        let (sense, line) = inner.attribute("timing_sense")?;
        let sense = match sense {
            "positive_unate" => Sense::PositiveUnate,
            "negative_unate" => Sense::NegativeUnate,
            "non_unate" => Sense::NonUnate,
            other => return Err(format!("line {}: unknown timing_sense {:?}", line, other)),
        };
        inner.expect("timing_type", "combinational")?;
        let cell_rise = read_table(inner.group("cell_rise")?, DELAY_TEMPLATE)?;
        let rise_transition = read_table(inner.group("rise_transition")?, DELAY_TEMPLATE)?;
        let cell_fall = read_table(inner.group("cell_fall")?, DELAY_TEMPLATE)?;
        let fall_transition = read_table(inner.group("fall_transition")?, DELAY_TEMPLATE)?;
        inner.finish()?;

        let mut inner = Scope::new(power);
        let (power_pin, line) = inner.attribute("related_pin")?;
        if power_pin != related_pin {
            return Err(format!(
                "line {}: internal_power of {} follows the timing of {}",
                line, power_pin, related_pin
            ));
        }
        let rise_power = read_table(inner.group("rise_power")?, POWER_TEMPLATE)?;
        let fall_power = read_table(inner.group("fall_power")?, POWER_TEMPLATE)?;
        inner.finish()?;

        arcs.push(Arc {
            related_pin,
            sense,
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
            rise_power,
            fall_power,
        });
    }
    Ok(OutputPin { name, function, max_capacitance, arcs })
}

fn read_table(group: &Group, template: &str) -> Result<Table, String> {
    if group.single_arg()? != template {
        return Err(format!("line {}: {} should use template {}", group.line, group.kind, template));
    }
    let mut scope = Scope::new(group);
    let index_1 = scope.list("index_1")?;
    let index_2 = scope.list("index_2")?;

    // Read one row per index_1 point
    let (rows, line) = scope.complex("values")?;
    if rows.len() != index_1.len() {
        return Err(format!(
            "line {}: {} has {} rows for {} index_1 points",
            line,
            group.kind,
            rows.len(),
            index_1.len()
        ));
    }
    let mut values = Vec::new();
    for (text, row_line) in rows {
        let row = parse_numbers(text, *row_line, &group.kind)?;
        if row.len() != index_2.len() {
            return Err(format!(
                "line {}: {} row has {} values for {} index_2 points",
                row_line,
                group.kind,
                row.len(),
                index_2.len()
            ));
        }
        values.push(row);
    }
    scope.finish()?;
    Ok(Table { index_1, index_2, values })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::process::Command;

    const GENERATOR: &str = "livote characterise 0.1.0";

    fn rounded(value: f64) -> f64 {
        number(value).parse().unwrap()
    }

    fn table(base: f64, slew_gain: f64, load_gain: f64) -> Table {
        let values = SLEW_INDEX
            .iter()
            .map(|slew| LOAD_INDEX.iter().map(|load| rounded(base + slew_gain * slew + load_gain * load)).collect())
            .collect();
        Table { index_1: SLEW_INDEX.to_vec(), index_2: LOAD_INDEX.to_vec(), values }
    }

    fn arc(related_pin: &str, sense: Sense, offset: f64) -> Arc {
        Arc {
            related_pin: related_pin.to_string(),
            sense,
            cell_rise: table(0.021 + offset, 0.31, 5.72),
            cell_fall: table(0.018 + offset, 0.27, 4.93),
            rise_transition: table(0.014 + offset, 0.19, 7.61),
            fall_transition: table(0.012 + offset, 0.17, 6.87),
            rise_power: table(0.0017 + offset / 100.0, 0.0031, 0.0012),
            fall_power: table(0.0023 + offset / 100.0, 0.0029, 0.0009),
        }
    }

    fn cell(name: &str, inputs: &[&str], function: &str, sense: Sense) -> CellModel {
        // Give one leakage state per input pattern
        let mut leakage = Vec::new();
        for bits in 0..1usize << inputs.len() {
            let when: Vec<String> = inputs
                .iter()
                .enumerate()
                .map(|(at, pin)| if bits >> at & 1 == 1 { pin.to_string() } else { format!("!{}", pin) })
                .collect();
            leakage.push(Leakage { when: when.join("&"), value: rounded(41.3 + 17.9 * bits as f64) });
        }
        let cell_leakage = rounded(leakage.iter().map(|state| state.value).sum::<f64>() / leakage.len() as f64);

        let pins = inputs.iter().enumerate().map(|(at, pin)| InputPin {
            name: pin.to_string(),
            capacitance: rounded(0.00298 + 0.0001 * at as f64),
            rise_capacitance: rounded(0.00298 + 0.0001 * at as f64),
            fall_capacitance: rounded(0.00281 + 0.0001 * at as f64),
        });
        let arcs = inputs.iter().enumerate().map(|(at, pin)| arc(pin, sense, 0.004 * at as f64)).collect();
        CellModel {
            name: name.to_string(),
            area: 14.5152,
            inputs: pins.collect(),
            outputs: vec![OutputPin {
                name: "Y".to_string(),
                function: function.to_string(),
                max_capacitance: 0.3,
                arcs,
            }],
            leakage,
            cell_leakage,
            stats: RunStats::default(),
        }
    }

    fn sample_library() -> LibraryModel {
        LibraryModel {
            name: "livote_typ_1p20V_25C".to_string(),
            corner: Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 },
            cells: vec![
                cell("livote_maj3_x1", &["A", "B", "C"], "(A&B)|(B&C)|(A&C)", Sense::PositiveUnate),
                cell("livote_maj3n_x1", &["A", "B", "C"], "!((A&B)|(B&C)|(A&C))", Sense::NegativeUnate),
                cell("livote_xor2_x1", &["A", "B"], "A^B", Sense::NonUnate),
            ],
        }
    }

    fn scratch_folder(tag: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("livote_liberty_{}_{}", std::process::id(), tag));
        std::fs::create_dir_all(&folder).expect("temporary folder is made");
        folder
    }

    fn expect_error<T: std::fmt::Debug>(result: Result<T, String>, parts: &[&str]) {
        let error = result.expect_err("an error");
        println!("  got {:?}", error);
        for part in parts {
            assert!(error.contains(part), "{:?} lacks {:?}", error, part);
        }
    }

    #[test]
    fn numbers_follow_the_kit_format() {
        println!("numbers: six significant digits in %g form");
        for (value, expected) in [
            (0.0868603, "0.0868603"),
            (0.08686034, "0.0868603"),
            (1.27008e6, "1.27008e+06"),
            (2.5074, "2.5074"),
            (25.0, "25"),
            (0.0, "0"),
            (-0.0, "0"),
            (1e-5, "1e-05"),
            (123456.7, "123457"),
            (-0.00140893, "-0.00140893"),
            (0.99999996, "1"),
        ] {
            println!("  {:e} -> {}", value, expected);
            assert_eq!(number(value), expected);
        }
    }

    #[test]
    fn model_round_trips_exactly() {
        let library = sample_library();
        println!("round trip: write, read and compare three cells");
        let text = write_liberty(&library, GENERATOR).unwrap();
        let back = read_liberty(&text).unwrap();
        assert_eq!(back, library);

        println!("round trip: the second write is byte-identical");
        assert_eq!(write_liberty(&back, GENERATOR).unwrap(), text);

        println!("round trip: full-precision values settle after one trip");
        let mut fine = library.clone();
        fine.cells[0].outputs[0].arcs[0].cell_rise.values[2][5] = 0.123456789;
        fine.cells[0].area = 14.51520001;
        let once = read_liberty(&write_liberty(&fine, GENERATOR).unwrap()).unwrap();
        assert_eq!(once.cells[0].outputs[0].arcs[0].cell_rise.values[2][5], 0.123457);
        assert_eq!(read_liberty(&write_liberty(&once, GENERATOR).unwrap()).unwrap(), once);

        println!("round trip: a cold corner with a negative temperature");
        let mut cold = library.clone();
        cold.corner = Corner { name: "fast_1p32V_m40C".to_string(), process: "ff".to_string(), vdd: 1.32, temp: -40.0 };
        assert_eq!(read_liberty(&write_liberty(&cold, GENERATOR).unwrap()).unwrap(), cold);
    }

    #[test]
    fn header_states_units_and_corner() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        for line in [
            "library (livote_typ_1p20V_25C) {",
            "  comment : \"Written by livote characterise 0.1.0\";",
            "  /* livote corner typ_1p20V_25C, process tt */",
            "  capacitive_load_unit (1,pf);",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  nom_temperature : 25;",
            "  nom_voltage : 1.2;",
            "  operating_conditions (livote_typ_1p20V_25C) {",
            "  default_max_transition : 2.5074;",
            "    index_1 (\"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074\");",
            "    index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");",
        ] {
            println!("header: expect {:?}", line);
            assert!(text.lines().any(|written| written == line), "missing {:?}", line);
        }
        println!("header: no date line");
        assert!(!text.contains("date"));
    }

    #[test]
    fn garbled_number_names_its_line() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        let lines: Vec<&str> = text.lines().collect();

        println!("garbled: a table row with 0.2x3 in place of a value");
        let row = lines.iter().position(|line| line.trim_start().starts_with("\"0.")).unwrap();
        let start = lines[row].find('"').unwrap() + 1;
        let end = start + lines[row][start..].find(',').unwrap();
        let replaced = format!("{}0.2x3{}", &lines[row][..start], &lines[row][end..]);
        let mut broken = lines.clone();
        broken[row] = &replaced;
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", row + 1), "garbled number"]);

        println!("garbled: an area of 1.2.3");
        let area = lines.iter().position(|line| line.trim_start().starts_with("area")).unwrap();
        let mut broken = lines.clone();
        broken[area] = "    area : 1.2.3;";
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", area + 1), "garbled number"]);

        println!("garbled: a capacitance of inf");
        let capacitance = lines.iter().position(|line| line.trim_start().starts_with("capacitance")).unwrap();
        let mut broken = lines.clone();
        broken[capacitance] = "      capacitance : inf;";
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", capacitance + 1), "garbled number"]);
    }

    #[test]
    fn truncated_file_names_its_line() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let kept = lines.len() / 2;
        println!("truncated: keep {} of {} lines", kept, lines.len());
        expect_error(read_liberty(&lines[..kept].join("\n")), &[&format!("line {}:", kept), "file ends"]);

        let kept = lines.len() - 1;
        println!("truncated: drop only the closing brace of the library");
        expect_error(
            read_liberty(&lines[..kept].join("\n")),
            &[&format!("line {}:", kept), "file ends inside library (livote_typ_1p20V_25C) opened at line 1"],
        );
    }

    #[test]
    fn missing_and_stray_lines_name_their_line() {
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        let lines: Vec<&str> = text.lines().collect();

        println!("missing: a pin without fall_capacitance names the pin's line");
        let drop = lines.iter().position(|line| line.trim_start().starts_with("fall_capacitance")).unwrap();
        let pin = (0..drop).rev().find(|at| lines[*at].trim_start().starts_with("pin (")).unwrap();
        let mut broken = lines.clone();
        broken.remove(drop);
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", pin + 1), "fall_capacitance"]);

        println!("stray: an unknown attribute is named with its line");
        let mut broken = lines.clone();
        broken.insert(drop, "      slew_tolerance : 3;");
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", drop + 1), "slew_tolerance"]);

        println!("stray: a line of punctuation is named with its line");
        let mut broken = lines.clone();
        broken.insert(drop, "      = 4;");
        expect_error(read_liberty(&broken.join("\n")), &[&format!("line {}:", drop + 1)]);

        println!("missing: no corner comment");
        let without = text.replace("/* livote corner typ_1p20V_25C, process tt */", "");
        expect_error(read_liberty(&without), &["line 1:", "livote corner"]);
    }

    #[test]
    fn bad_values_are_refused() {
        println!("refused: NaN in a cell_fall table names cell, pin and table");
        let mut library = sample_library();
        library.cells[1].outputs[0].arcs[2].cell_fall.values[4][1] = f64::NAN;
        expect_error(write_liberty(&library, GENERATOR), &["livote_maj3n_x1", "pin Y", "from C", "cell_fall", "NaN"]);

        println!("refused: infinite leakage");
        let mut library = sample_library();
        library.cells[0].leakage[3].value = f64::INFINITY;
        expect_error(write_liberty(&library, GENERATOR), &["livote_maj3_x1", "leakage"]);

        println!("refused: a negative delay");
        let mut library = sample_library();
        library.cells[0].outputs[0].arcs[1].cell_rise.values[0][0] = -0.002;
        expect_error(
            write_liberty(&library, GENERATOR),
            &["livote_maj3_x1", "pin Y", "from B", "cell_rise", "negative"],
        );

        println!("refused: a negative slew");
        let mut library = sample_library();
        library.cells[2].outputs[0].arcs[0].fall_transition.values[6][6] = -1.0;
        expect_error(write_liberty(&library, GENERATOR), &["livote_xor2_x1", "fall_transition", "negative"]);

        println!("accepted: a negative internal energy");
        let mut library = sample_library();
        library.cells[0].outputs[0].arcs[0].fall_power.values[6][6] = -0.0001;
        write_liberty(&library, GENERATOR).unwrap();

        println!("refused: a cell with no inputs");
        let mut library = sample_library();
        library.cells[0].inputs.clear();
        expect_error(write_liberty(&library, GENERATOR), &["livote_maj3_x1", "no inputs"]);

        println!("refused: an output with no arcs");
        let mut library = sample_library();
        library.cells[2].outputs[0].arcs.clear();
        expect_error(write_liberty(&library, GENERATOR), &["livote_xor2_x1", "pin Y", "no timing arcs"]);

        println!("refused: a function on a pin the cell lacks");
        let mut library = sample_library();
        library.cells[2].outputs[0].function = "A^D".to_string();
        expect_error(write_liberty(&library, GENERATOR), &["livote_xor2_x1", "uses D"]);

        println!("refused: a ragged table");
        let mut library = sample_library();
        library.cells[0].outputs[0].arcs[0].rise_power.values[2].pop();
        expect_error(write_liberty(&library, GENERATOR), &["rise_power", "row 2"]);
    }

    #[test]
    fn opensta_reads_without_warnings() {
        let folder = scratch_folder("sta");
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        std::fs::write(folder.join("x.lib"), &text).unwrap();
        std::fs::write(
            folder.join("read.tcl"),
            "read_liberty x.lib\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n",
        )
        .unwrap();

        println!("opensta: sta reads the sample library");
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "read.tcl"])
            .current_dir(&folder)
            .output()
            .expect("sta (OpenSTA) must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        println!("{}", log.trim_end());
        std::fs::remove_dir_all(&folder).ok();

        println!("opensta: exit 0, no Warning or Error, three cells");
        assert!(output.status.success(), "sta failed");
        assert!(!log.contains("Warning") && !log.contains("Error"), "sta complained");
        assert!(log.contains("cells 3"), "sta did not list three cells");
    }

    #[test]
    fn yosys_reads_the_library() {
        let folder = scratch_folder("yosys");
        let text = write_liberty(&sample_library(), GENERATOR).unwrap();
        std::fs::write(folder.join("x.lib"), &text).unwrap();

        println!("yosys: read_liberty -lib of the sample library");
        let output = Command::new("yosys")
            .args(["-q", "-p", "read_liberty -lib x.lib; ls"])
            .current_dir(&folder)
            .output()
            .expect("yosys must be on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        println!("{}", log.trim_end());
        std::fs::remove_dir_all(&folder).ok();
        assert!(output.status.success(), "yosys failed");
    }
}
