#!/usr/bin/env python3
# Replica check cases, each an edit of one tripled netlist
#   make_cases.py OUT_DIR
import os
import re
import sys

TRIPLED = """module chain (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire a1, b1, c1, a2, b2, c2, ab, y_n, d_b, rst_b;
  sg13g2_buf_1 buf_d (.A(d), .X(d_b));
  sg13g2_buf_1 buf_r (.A(rst_n), .X(rst_b));
  sg13g2_dfrbp_1 ra1 (.CLK(clk), .D(d), .Q(a1), .RESET_B(rst_n));
  sg13g2_dfrbp_1 rb1 (.CLK(clk), .D(d_b), .Q(b1), .RESET_B(rst_b));
  sg13g2_dfrbp_1 rc1 (.CLK(clk), .D(d), .Q(c1), .RESET_B(rst_n));
  sg13g2_dfrbp_1 ra2 (.CLK(clk), .D(a1), .Q(a2), .RESET_B(rst_n));
  sg13g2_dfrbp_1 rb2 (.CLK(clk), .D(b1), .Q(b2), .RESET_B(rst_n));
  sg13g2_dfrbp_1 rc2 (.CLK(clk), .D(c1), .Q(c2), .RESET_B(rst_n));
  sg13g2_and2_1 and_ab (.A(a2), .B(b2), .X(ab));
  sg13g2_a221oi_1 aoi (.A1(b2), .A2(c2), .B1(a2), .B2(c2), .C1(ab), .Y(y_n));
  sg13g2_inv_1 out (.A(y_n), .Y(q));
endmodule
"""
VOTE_OUT = "  sg13g2_inv_1 out (.A(y_n), .Y(q));\n"
REPLICAS = ["ra1", "rb1", "rc1", "ra2", "rb2", "rc2"]


def edit(text, old, new):
    if old not in text:
        sys.exit(f"make_cases: no '{old.strip()}' to edit")
    return text.replace(old, new)


def wires(text, names):
    return edit(text, "wire a1,", f"wire {', '.join(names)}, a1,")


def after_vote(text, lines, names):
    return wires(edit(text, VOTE_OUT, VOTE_OUT + lines), names)


def inverters(count):
    text = edit(TRIPLED, VOTE_OUT, "  sg13g2_inv_1 out (.A(y_n), .Y(v0));\n" + "".join(
        f"  sg13g2_inv_1 after{index} (.A(v{index}), .Y({'q' if index == count - 1 else f'v{index + 1}'}));\n"
        for index in range(count)))
    return wires(text, [f"v{index}" for index in range(count)])


def first_stage_gates(last):
    text = edit(TRIPLED, "  sg13g2_buf_1 buf_r (.A(rst_n), .X(rst_b));\n",
                "  sg13g2_nand2_1 gate (.A(d), .B(rst_n), .Y(g0));\n"
                "  sg13g2_nand2_1 gate_clone1 (.A(d_b), .B(rst_n), .Y(g1));\n" + last +
                "  sg13g2_buf_1 buf_r (.A(rst_n), .X(rst_b));\n")
    text = edit(text, "ra1 (.CLK(clk), .D(d),", "ra1 (.CLK(clk), .D(g0),")
    text = edit(text, "rb1 (.CLK(clk), .D(d_b),", "rb1 (.CLK(clk), .D(g1),")
    text = edit(text, "rc1 (.CLK(clk), .D(d),", "rc1 (.CLK(clk), .D(g2),")
    return wires(text, ["g0", "g1", "g2"])


def ties():
    text = edit(TRIPLED, "  sg13g2_buf_1 buf_r (.A(rst_n), .X(rst_b));\n",
                "".join(f"  sg13g2_tiehi tie_{replica} (.L_HI(hi_{replica}));\n" for replica in REPLICAS))
    for replica in REPLICAS:
        text = re.sub(rf"({replica} \(.*\.RESET_B\()\w+\)", rf"\1hi_{replica})", text)
    return wires(text, [f"hi_{replica}" for replica in REPLICAS])


def merged():
    text = edit(TRIPLED, "  sg13g2_dfrbp_1 rb1 (.CLK(clk), .D(d_b), .Q(b1), .RESET_B(rst_b));\n", "")
    return edit(text, "rb2 (.CLK(clk), .D(b1),", "rb2 (.CLK(clk), .D(a1),")


CASES = {
    "tripled": ("three chains, one replica fed through buffers, voted after the last stage", TRIPLED),
    "clones": ("three chains whose first stages take D from a gate and its two clones",
               first_stage_gates("  sg13g2_nand2_1 gate_clone2 (.A(d), .B(rst_b), .Y(g2));\n")),
    "not_clones": ("three chains whose first stages take D from a NAND, its clone and a NOR of the same inputs",
                   first_stage_gates("  sg13g2_nor2_1 gate_other (.A(d), .B(rst_b), .Y(g2));\n")),
    "ties": ("three chains held out of reset by a tie cell each", ties()),
    "vote_read": ("the tripled case with an inverter after the vote, which belongs to the logic",
                  wires(edit(TRIPLED, VOTE_OUT, "  sg13g2_inv_1 out (.A(y_n), .Y(vote));\n"
                             "  sg13g2_inv_1 after (.A(vote), .Y(q));\n"), ["vote"])),
    "inverters_13": ("the tripled case with 13 inverters after the vote, a cone of 16 cells", inverters(13)),
    "inverters_14": ("the tripled case with 14 inverters after the vote, a cone of 17 cells", inverters(14)),
    "merged": ("the tripled case with replica rb1 merged into ra1, five flip-flops", merged()),
    "extra": ("the tripled case with a fourth first-stage replica, seven flip-flops",
              wires(edit(TRIPLED, "  sg13g2_dfrbp_1 rc2 (.CLK(clk), .D(c1), .Q(c2), .RESET_B(rst_n));\n",
                         "  sg13g2_dfrbp_1 rc2 (.CLK(clk), .D(c1), .Q(c2), .RESET_B(rst_n));\n"
                         "  sg13g2_dfrbp_1 rd1 (.CLK(clk), .D(d), .Q(e1), .RESET_B(rst_n));\n"), ["e1"])),
    "split": ("six flip-flops, but rc2 takes the input beside the first stage, in groups of four and two",
              edit(TRIPLED, "rc2 (.CLK(clk), .D(c1),", "rc2 (.CLK(clk), .D(d),")),
    "cross": ("the tripled case with second stages ra2 and rb2 both fed by ra1, and rb1 unread",
              edit(TRIPLED, "rb2 (.CLK(clk), .D(b1),", "rb2 (.CLK(clk), .D(a1),")),
    "voter_twice": ("the tripled case with the voter reading replica ra2 in place of rb2",
                    edit(TRIPLED, "and_ab (.A(a2), .B(b2), .X(ab));\n  sg13g2_a221oi_1 aoi (.A1(b2),",
                         "and_ab (.A(a2), .B(a2), .X(ab));\n  sg13g2_a221oi_1 aoi (.A1(a2),")),
    "replica_read": ("the tripled case with an inverter reading replica rb2 beside the voter",
                     after_vote(TRIPLED, "  sg13g2_inv_1 spy (.A(b2), .Y(spy));\n", ["spy"])),
    "logic_read": ("the tripled case with a NAND reading replica rb2 and the input d beside the voter",
                   after_vote(TRIPLED, "  sg13g2_nand2_1 spy (.A(b2), .B(d), .Y(spy));\n", ["spy"])),
    "inner_read": ("the tripled case with a NAND reading the voter's inner net ab and the input d",
                   after_vote(TRIPLED, "  sg13g2_nand2_1 spy (.A(ab), .B(d), .Y(spy));\n", ["spy"])),
    "garbled": ("the tripled case with one statement broken", edit(TRIPLED, ".D(a1), .Q(a2)", ".D(a1) .Q(a2)")),
    "unknown_cell": ("the tripled case with a cell that no Liberty file holds",
                     edit(TRIPLED, "sg13g2_dfrbp_1 rc2", "nokit_dff_1 rc2")),
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUT_DIR")
    os.makedirs(sys.argv[1], exist_ok=True)
    for name, (what, text) in CASES.items():
        with open(os.path.join(sys.argv[1], f"{name}.v"), "w") as handle:
            handle.write(f"// Case of the replica check, written by make_cases.py: {what}\n{text}")
    print(f"make_cases: wrote {len(CASES)} cases to {sys.argv[1]}")


if __name__ == "__main__":
    main()
