// Boolean functions in Liberty syntax

use std::collections::BTreeSet;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Var(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct Parser<'a> {
    chars: Vec<char>,
    at: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn skip(&mut self) {
        while self.at < self.chars.len() && self.chars[self.at].is_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.chars.get(self.at).copied()
    }

    fn error(&self, problem: &str) -> String {
        format!("function '{}': {} at character {}", self.text, problem, self.at + 1)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some('|') | Some('+')) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some('^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while matches!(self.peek(), Some('&') | Some('*')) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some('!') => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return Err(self.error("missing ')'"));
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c.is_ascii_alphanumeric() || c == '_' => {
                let start = self.at;
                while self.at < self.chars.len() && (self.chars[self.at].is_ascii_alphanumeric() || self.chars[self.at] == '_') {
                    self.at += 1;
                }
                let word: String = self.chars[start..self.at].iter().collect();
                Ok(match word.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ => Expr::Var(word),
                })
            }
            Some(_) => Err(self.error("unexpected character")),
            None => Err(self.error("unexpected end")),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr, String> {
    let mut parser = Parser { chars: text.chars().collect(), at: 0, text };
    let expr = parser.or()?;
    if parser.peek().is_some() {
        return Err(parser.error("unexpected character"));
    }
    Ok(expr)
}

impl Expr {
    pub fn eval(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Var(name) => value(name),
            Expr::Const(c) => *c,
            Expr::Not(a) => !a.eval(value),
            Expr::And(a, b) => a.eval(value) && b.eval(value),
            Expr::Or(a, b) => a.eval(value) || b.eval(value),
            Expr::Xor(a, b) => a.eval(value) ^ b.eval(value),
        }
    }

    pub fn variables(&self) -> BTreeSet<String> {
        let mut out = BTreeSet::new();
        self.collect(&mut out);
        out
    }

    fn collect(&self, out: &mut BTreeSet<String>) {
        match self {
            Expr::Var(name) => {
                out.insert(name.clone());
            }
            Expr::Const(_) => {}
            Expr::Not(a) => a.collect(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(out);
                b.collect(out);
            }
        }
    }

    /// Verilog form of the expression.
    pub fn verilog(&self) -> String {
        match self {
            Expr::Var(name) => name.clone(),
            Expr::Const(c) => if *c { "1'b1".into() } else { "1'b0".into() },
            Expr::Not(a) => format!("~{}", a.verilog_operand()),
            Expr::And(a, b) => format!("{} & {}", a.verilog_operand(), b.verilog_operand()),
            Expr::Or(a, b) => format!("{} | {}", a.verilog_operand(), b.verilog_operand()),
            Expr::Xor(a, b) => format!("{} ^ {}", a.verilog_operand(), b.verilog_operand()),
        }
    }

    fn verilog_operand(&self) -> String {
        match self {
            Expr::Var(_) | Expr::Const(_) | Expr::Not(_) => self.verilog(),
            _ => format!("({})", self.verilog()),
        }
    }
}

/// Evaluates with the inputs given as a bit pattern: bit i is inputs[i].
pub fn eval_bits(expr: &Expr, inputs: &[String], bits: usize) -> bool {
    expr.eval(&|name| inputs.iter().position(|n| n == name).map(|i| bits >> i & 1 == 1).unwrap_or(false))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn majority_parses_and_evaluates() {
        println!("logic: (A&B)|(B&C)|(A&C) is the majority of three for all 8 states");
        let expr = parse("(A&B)|(B&C)|(A&C)").unwrap();
        let inputs: Vec<String> = ["A", "B", "C"].iter().map(|s| s.to_string()).collect();
        for bits in 0..8usize {
            assert_eq!(eval_bits(&expr, &inputs, bits), bits.count_ones() >= 2);
        }
        assert_eq!(expr.verilog(), "((A & B) | (B & C)) | (A & C)");
    }

    #[test]
    fn garbled_functions_fail() {
        println!("logic: unbalanced and stray characters are refused");
        assert!(parse("(A&B").unwrap_err().contains("missing ')'"));
        assert!(parse("A&&B").is_err());
        assert!(parse("A B").is_err());
    }
}
