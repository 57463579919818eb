# FIFO synthesis with a register map
yosys -import

proc fail {message} {
    puts "synth: error: $message"
    exit 1
}

# Names of the objects that a selection holds, through a file, because select returns nothing to Tcl
proc selected {args} {
    set path [file join $::work selection.txt]
    yosys select -write $path {*}$args
    set handle [open $path]
    set names [split [string trim [read $handle]] "\n"]
    close $handle
    return [lsearch -all -inline -not -exact $names ""]
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

set top fifo
set map_path [need_env FIFO_MAP]
set netlist [need_env FIFO_NETLIST]
set work [need_env FIFO_WORK]
set kit_lib [need_env KIT_LIB]
set own_lib [need_env LIVOTE_LIB]
set sources [need_env FIFO_SOURCES]
# The structure files that hold voter modules; a map whose voters are cells needs none
if {![info exists ::env(FIFO_STRUCTURES)]} { fail "FIFO_STRUCTURES is not set" }
set structures $::env(FIFO_STRUCTURES)
foreach path [list $map_path $kit_lib $own_lib {*}$sources {*}$structures] {
    if {![file readable $path]} { fail "$path cannot be read" }
}
file mkdir $work

# Read the cells that the register map may name, from both libraries, and which of them are flip-flops with
# the pins CLK, D, RESET_B and Q that a register takes
proc library_cells {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set starts [regexp -all -inline -indices -line {^\s*cell\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)} $text]
    if {[llength $starts] == 0} { fail "$path holds no cell" }
    set names {}
    for {set index 0} {$index < [llength $starts]} {incr index} {
        set from [lindex $starts $index 0]
        set to [expr {$index + 1 < [llength $starts] ? [lindex $starts [expr {$index + 1}] 0] - 1 : [string length $text] - 1}]
        set body [string range $text $from $to]
        regexp {cell\s*\(\s*"?([A-Za-z0-9_]+)} $body -> name
        set flop [regexp -line {^\s*ff\s*\(} $body]
        foreach pin {CLK D RESET_B Q} {
            if {![regexp "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)" $body]} { set flop 0 }
        }
        lappend names $name
        if {$flop} { lappend ::flops $name }
    }
    return $names
}
set flops {}
set own_cells [library_cells $own_lib]
set kit_cells [library_cells $kit_lib]
set cells [concat $own_cells $kit_cells]

# Modules of the structure files, which a voter may name
set source_modules {}
foreach path $structures {
    set handle [open $path]
    foreach {match name} [regexp -all -inline -line {^\s*module\s+([A-Za-z0-9_]+)} [read $handle]] { lappend source_modules $name }
    close $handle
}

# Refuse a replica that is no such flip-flop, and a voter that is neither a cell nor a module
proc check_voting {where replica voter} {
    if {$replica ni $::cells} { fail "$where: cell $replica is in neither $::own_lib nor $::kit_lib" }
    if {$replica ni $::flops} { fail "$where: cell $replica is no flip-flop with CLK, D, RESET_B and Q" }
    if {$voter ni $::cells && $voter ni $::source_modules} {
        fail "$where: voter $voter is neither a cell nor a module of the structure files '$::structures'"
    }
}

# Parse the register map
set registers {}
set synchronisers {}
set handle [open $map_path]
set number 0
while {[gets $handle line] >= 0} {
    incr number
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line eq ""} continue
    set words [regexp -all -inline {\S+} $line]
    set where "$map_path:$number"
    switch -- [lindex $words 0] {
        register {
            if {[llength $words] != 3} { fail "$where: a register line is 'register NAME CELL'" }
            lassign $words kind name cell
            if {$cell ni $cells} { fail "$where: cell $cell is in neither $own_lib nor $kit_lib" }
            if {$cell ni $flops} { fail "$where: cell $cell is no flip-flop with CLK, D, RESET_B and Q" }
            if {[dict exists $registers $name]} { fail "$where: register $name is mapped twice" }
            dict set registers $name [list $cell {} $where]
        }
        triple {
            if {[llength $words] != 4} { fail "$where: a tripled register is 'triple NAME REPLICA VOTER'" }
            lassign $words kind name replica voter
            check_voting $where $replica $voter
            if {[dict exists $registers $name]} { fail "$where: register $name is mapped twice" }
            dict set registers $name [list $replica $voter $where]
        }
        sync {
            if {[llength $words] != 4} { fail "$where: a synchroniser line is 'sync INSTANCE REPLICA VOTER'" }
            lassign $words kind instance replica voter
            check_voting $where $replica $voter
            if {[dict exists $synchronisers $instance]} { fail "$where: synchroniser $instance is mapped twice" }
            dict set synchronisers $instance [list $replica $voter $where]
        }
        default { fail "$where: unknown entry '[lindex $words 0]'" }
    }
}
close $handle

# Read the design and the cells as black boxes
read_liberty -lib -overwrite $kit_lib
read_liberty -lib -overwrite $own_lib
foreach path $sources { read_verilog -defer $path }
hierarchy -check -top $top

# Write three whole two-stage chains of a replica, and a synchroniser of them for each voter, voted after the
# last stage so that every first stage feeds only its second stage. Every instance is kept.
proc write_chains {handle replica} {
    puts $handle "module sync_chains_$replica #(parameter W = 5) ("
    puts $handle "    input wire clk, input wire rst_n, input wire \[W-1:0\] d,"
    puts $handle "    output wire \[W-1:0\] a, output wire \[W-1:0\] b, output wire \[W-1:0\] c);"
    puts $handle "    wire \[W-1:0\] a1, b1, c1;"
    puts $handle "    genvar i;"
    puts $handle "    generate for (i = 0; i < W; i = i + 1) begin : bit"
    foreach chain {a b c} {
        puts $handle "        (* keep *) $replica r${chain}1 (.CLK(clk), .D(d\[i\]), .RESET_B(rst_n), .Q(${chain}1\[i\]));"
    }
    foreach chain {a b c} {
        puts $handle "        (* keep *) $replica r${chain}2 (.CLK(clk), .D(${chain}1\[i\]), .RESET_B(rst_n), .Q(${chain}\[i\]));"
    }
    puts $handle "    end endgenerate"
    puts $handle "endmodule"
}

proc write_synchroniser {handle replica voter} {
    puts $handle "module sync_${replica}_$voter #(parameter W = 5) ("
    puts $handle "    input wire clk, input wire rst_n, input wire \[W-1:0\] d, output wire \[W-1:0\] q);"
    puts $handle "    wire \[W-1:0\] a, b, c;"
    puts $handle "    sync_chains_$replica #(.W(W)) chains (.clk(clk), .rst_n(rst_n), .d(d), .a(a), .b(b), .c(c));"
    puts $handle "    genvar i;"
    puts $handle "    generate for (i = 0; i < W; i = i + 1) begin : bit"
    puts $handle "        (* keep *) $voter vote (.A(a\[i\]), .B(b\[i\]), .C(c\[i\]), .Y(q\[i\]));"
    puts $handle "    end endgenerate"
    puts $handle "endmodule"
}

# Put each listed synchroniser's tripled chains in place of its instance
foreach path $structures { read_verilog $path }
set synchroniser_path [file join $work synchronisers.v]
set handle [open $synchroniser_path w]
set written {}
dict for {instance entry} $synchronisers {
    lassign $entry replica voter where
    if {[llength [selected "$top/$instance"]] != 1} { fail "$where: instance $instance does not exist in $top" }
    set module "sync_${replica}_${voter}"
    if {"sync_chains_$replica" ni $written} {
        write_chains $handle $replica
        lappend written "sync_chains_$replica"
    }
    if {$module ni $written} {
        write_synchroniser $handle $replica $voter
        lappend written $module
    }
}
close $handle
if {[llength $written] > 0} { read_verilog $synchroniser_path }
dict for {instance entry} $synchronisers {
    lassign $entry replica voter where
    chtype -set "sync_${replica}_${voter}" "$top/$instance"
}
hierarchy -check -top $top
synth -top $top -flatten
splitnets
opt_clean

# Name each flip-flop after its register, and give every one the reset-to-0 form that the cells have
yosys rename -wire "t:\$_DFF*"
dfflegalize -cell {$_DFF_PN0_} 01

# Place the listed cells on their registers. A tripled register becomes three replicas and a voter,
# each instance kept, after synthesis, so that nothing can merge the replicas again.
set techmap_path [file join $work livote_cells_map.v]
set techmap [open $techmap_path w]
set written {}
set voted 0
dict for {name entry} $registers {
    lassign $entry cell voter where
    set pattern [string map {[ \\[ ] \\]} $name]
    set found [selected "t:\$_DFF_PN0_" "$top/$pattern\\\[*" "$top/$pattern\$*" %u %i]
    if {[llength $found] == 0} { fail "$where: register $name does not exist in $top" }
    if {$voter eq ""} {
        set type "\$__$cell"
        puts "synth: register $name: [llength $found] bits on $cell"
    } else {
        set type "\$__tmr_${cell}_$voter"
        puts "synth: register $name: [llength $found] bits on three $cell voted by $voter"
        if {$voter ni $cells} { set voted 1 }
    }
    chtype -set $type {*}$found
    if {$type in $written} continue
    lappend written $type
    puts $techmap "module \\$type (input C, input D, input R, output Q);"
    if {$voter eq ""} {
        puts $techmap "    $cell _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));"
    } else {
        puts $techmap "    wire a, b, c;"
        foreach replica {a b c} {
            puts $techmap "    (* keep *) $cell r$replica (.CLK(C), .D(D), .RESET_B(R), .Q($replica));"
        }
        puts $techmap "    (* keep *) $voter vote (.A(a), .B(b), .C(c), .Y(Q));"
    }
    puts $techmap "endmodule"
}
close $techmap
if {[llength $written] > 0} {
    techmap -map $techmap_path
    # A voter of the structure files is read again, since the synthesis dropped the modules that nothing used
    if {$voted} {
        foreach path $structures { read_verilog -overwrite $path }
        hierarchy -check -top $top
        flatten
    }
    hierarchy -check -top $top
}

# Map what is left onto kit gates
set unlisted [llength [selected "t:\$_DFF*"]]
puts "synth: $unlisted flip-flops not in the map go to the kit's cells"
dfflibmap -liberty $kit_lib -dont_use {sg13g2_dfrbp_2}
abc -liberty $kit_lib -dont_use {sg13g2_lgcp_1} -dont_use {sg13g2_sighold} -dont_use {sg13g2_slgcp_1} -dont_use {sg13g2_dfrbp_2}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o [file join $work synth_stat.txt] stat -liberty $kit_lib -liberty $own_lib
write_verilog -noattr -noexpr -nohex -nodec $netlist
