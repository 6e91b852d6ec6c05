# sky130_tallrow__fill2h_4: 4-site filler, rails and wells only
tr::frame fill2h_4 4
