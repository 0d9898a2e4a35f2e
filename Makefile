# kearc

SPEC ?= specs/lpf5.tcl
KEARC := bin/kearc
CONFIG := signoff/lpf5.toml

.PHONY: all cells bank string signoff measure start-time test clean

all: signoff

cells: bank string

# Generate the first bank and string
bank:
	$(KEARC) bank $(SPEC) k=1 name=kearc_bank_k1

string:
	$(KEARC) string n=5 p=2

# Sign off what is built
signoff: cells
	signoff run $(CONFIG)

# Measure the extracted bank and time ngspice starts
measure: bank
	signoff extract $(CONFIG) kearc_bank_k1 kearc_cap_unit kearc_cap_switched kearc_res_unit
	tclsh benches/bank_measure.tcl build/extracted/kearc_bank_k1.spice

# Refresh the start-time page from a new measurement
start-time: bank
	signoff extract $(CONFIG) kearc_bank_k1 kearc_cap_unit kearc_cap_switched kearc_res_unit
	tclsh benches/bank_measure.tcl build/extracted/kearc_bank_k1.spice page=doc/start_time.md

test:
	tests/run

clean:
	rm -rf build
