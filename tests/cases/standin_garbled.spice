cw_top top vss tenf
