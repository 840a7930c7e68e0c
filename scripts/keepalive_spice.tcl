yosys read_verilog -lib $::env(STUBS)
yosys read_verilog $::env(NETLIST)
yosys hierarchy -check -top $::env(TOP)

# the final Verilog has no supply pins, so every cell is tied to the two new ports
yosys tee -q -o $::env(CELL_LIST) select -list t:*
set file [open $::env(CELL_LIST)]
set cells [split [string trim [read $file]] "\n"]
close $file
yosys add -input VDD 1 $::env(TOP)
yosys add -input VSS 1 $::env(TOP)
yosys cd $::env(TOP)
foreach cell $cells {
    set name [lindex [split $cell /] end]
    yosys connect -port $name VDD VDD
    yosys connect -port $name VSS VSS
}
yosys cd

# every bus bit a net of its own, NAME_INDEX, so that a one-bit bus keeps its index as the SPEF does
yosys splitnets -ports -format _

# without a top module write_spice writes the design as a subcircuit
yosys setattr -mod -unset top $::env(TOP)
yosys write_spice $::env(OUTPUT)
