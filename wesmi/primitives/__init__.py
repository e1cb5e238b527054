"""Layout primitives, each with its layout and its schematic netlist."""
