"""BDD-to-netlist tool"""
