* missing: a bench whose include is absent
.include cells/gamma.spice
.end
