# kearc

SPEC ?= specs/lpf5.tcl
KEARC := bin/kearc
CONFIG := signoff/lpf5.toml

.PHONY: all cells bank string signoff extract measure budget gmid study opamp opamp-page peaks test clean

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

# Extract the bank and the leaf cells it is measured against
extract: bank
	signoff extract $(CONFIG) kearc_bank_k1 kearc_cap_unit kearc_cap_fixed

# Measure the extracted bank
measure: extract
	tclsh benches/bank_measure.tcl build/extracted/kearc_bank_k1.spice

# Sweep the gm/ID tables of the op-amp and leg devices
gmid:
	$(KEARC) gmid

# Run the noise against supply study and rewrite its page
study: gmid
	tclsh benches/study.tcl spec=$(SPEC) page=doc/study.md

# Size the op-amp and write its schematic
opamp: gmid
	$(KEARC) opamp $(SPEC)

# Run the op-amp's benches at nine corners and rewrite its page
opamp-page: gmid
	tclsh benches/opamp.tcl spec=$(SPEC) page=doc/opamp.md

# Measure each op-amp's peak cascode swing in two-tone runs of its section
peaks: gmid
	tclsh benches/peaks.tcl spec=specs/lpf5.tcl workers=6
	tclsh benches/peaks.tcl spec=specs/lpf3.tcl workers=6

# Measure the CI budget on a proxy of the whole filter and rewrite its page
budget: bank
	tclsh benches/ci_budget.tcl page=doc/ci_budget.md

test:
	tests/run

clean:
	rm -rf build
