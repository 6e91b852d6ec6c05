# sky130_tallrow__fill2h_2: 2-site filler, rails and wells only
tr::frame fill2h_2 2
