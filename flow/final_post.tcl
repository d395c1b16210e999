# Final report hook

# Time each corner in a session of its own
# With both corners loaded, OpenSTA takes a generated clock's source latency
# from the fast corner on early paths and from the slow corner on late ones,
# so the clk125_o ports read about 0.5 ns worse than at either corner alone.
foreach corner {slow fast} {
  set ::env(RAISTEP_CORNER) $corner
  exec {*}$::env(OPENROAD_CMD) $::env(RAISTEP_CORNER_TCL) >@ stdout 2>@ stderr
}
