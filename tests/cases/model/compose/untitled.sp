.include cells/beta.spice
.end
