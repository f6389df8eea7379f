# Power of each block on the schematic leaves

.PHONY: power-split

# Print each block's current at tt, with en high and with en low
power-split: all
	signoff sim benches/studies.toml power_split --corner tt
