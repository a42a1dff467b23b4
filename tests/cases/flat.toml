# ----------------------------------------------------------------------------
# flat.toml                Benches on a flat, renamed integrator1
# ----------------------------------------------------------------------------

# The benches that find integrator1's devices by connection run on the flat
# copy as on the schematic, for example
#   signoff sim tests/cases/flat.toml noise psr --corner tt --samples 0
include = "signoff/matin.toml"

[[cell]]
name    = "integrator1"
netlist = "tests/cases/integrator1_flat.spice"
