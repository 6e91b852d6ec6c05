# sky130_tallrow__fill2h_1: one-site filler, rails and wells only
tr::frame fill2h_1 1
