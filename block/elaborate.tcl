# Yosys elaboration of the colbus block: the structural netlist against the kit's and the
# project's Liberty (cells only, as black boxes), every instance a library cell, written flat
# for the flow (SYNTH_NETLIST_FILES) and as JSON for python -m ratioweight.block netlist.
# Environment: RW_LIBS (Liberty files), RW_VERILOG (the block), RW_TOP, RW_OUT (folder).
yosys -import

foreach lib $::env(RW_LIBS) {
  read_liberty -lib -ignore_miss_dir -setattr blackbox $lib
}
read_verilog $::env(RW_VERILOG)
hierarchy -check -top $::env(RW_TOP)
# Every instance is a library cell; no logic is left for a mapper to add.
select -assert-none {t:$*}
splitnets
tee -q -o $::env(RW_OUT)/$::env(RW_TOP)_check.txt check -mapped
write_verilog -noattr -noexpr -nohex -nodec $::env(RW_OUT)/$::env(RW_TOP)_elab.v
write_json $::env(RW_OUT)/$::env(RW_TOP)_elab.json
