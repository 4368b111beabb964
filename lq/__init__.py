"""lattice-quarter benches: measurement, ideal response, trim search and ngspice driver."""
