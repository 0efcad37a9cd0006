* Fixture that includes its cells
.include cells/alpha.spice
.include cells/beta.spice
vsource top 0 1
