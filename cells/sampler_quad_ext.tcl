# ================================================================================================
# sampler_quad_ext.tcl: Magic extraction of the drawn quad, capacitance only
# ================================================================================================
# Run in build/layout: reads sampler_quad.gds, writes sampler_quad_flat.spice (one flat
# subcircuit, every finger a device) for cells/sampler_quad_netlist.py.

crashbackups stop
drc off
gds read sampler_quad.gds
load sampler_quad
select top cell
expand

# flat, so that the samplers' wells and substrate are the quad's own nets
flatten sampler_quad_flat
load sampler_quad_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o sampler_quad_flat.spice
quit -noprompt
