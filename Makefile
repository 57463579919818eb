# livote library build

SHELL := bash
CELLS := livote_maj3_x1 livote_maj3n_x1
export RUSTUP_HOME ?= /root/.rustup
CARGO ?= cargo
LIVOTE := target/release/livote
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

.PHONY: all gds lef views test cargo-test scripts-test signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: gds lef

$(LIVOTE): $(SOURCES)
	$(CARGO) build --release --locked

# Route each cell
build/gds/%.gds build/lef/%.lef &: cells/%.sticks $(LIVOTE)
	$(LIVOTE) build $< --gds build/gds/$*.gds --lef build/lef/$*.lef

gds: $(CELLS:%=build/gds/%.gds)
lef: $(CELLS:%=build/lef/%.lef)

# Copy the built LEF into the committed views; signoff's rebuilt check holds the two equal
views: lef
	@mkdir -p lef
	cp $(CELLS:%=build/lef/%.lef) lef/

cargo-test:
	$(CARGO) test --release --locked

scripts-test:
	bash tests/test_measure_template.sh
	bash tests/test_cdl_truth.sh

# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending
signoff: all
	signoff run signoff/livote.toml | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: signoff verdict: $$verdict"; exit 1;; esac; \
	exit $$status

test: cargo-test scripts-test signoff

clean:
	rm -rf build target
