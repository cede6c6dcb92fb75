techmap -map [file dirname [info script]]/clock_gate_map.v
hierarchy -check -top $::env(DESIGN_NAME)
