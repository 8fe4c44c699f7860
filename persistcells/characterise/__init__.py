"""The project's characteriser: Liberty figures of a sequential cell from the netlist that
`signoff extract` writes, simulated in ngspice with signoff's corner header."""
