# ---------------------------------------------------------------------------
# Makefile  PEPLIX build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/peplix.toml
CORNER  ?= tt
CORNERS := tt ss_hot ff_cold ss_cold

.PHONY: all gmid gmid-build test frame sim signoff review review-vpix review-ron review-ota review-margins review-order crossings pending layout

all: test

# sizing tables: committed under sizing/tables, rebuilt for sign-off under build/tables
gmid:
	$(PYTHON) sizing/gmid.py

gmid-build:
	$(PYTHON) sizing/gmid.py --out build/tables

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# main job: three frames and their lifetime
frame:
	signoff sim $(CONFIG) frame --corner $(CORNER)

# one bench at one corner: make sim BENCH=gain CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# PGA layout, written to build/gds/pga.gds
layout:
	$(PYTHON) layout/pga.py

signoff: gmid-build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# design-review runs, logged under build/review
review: review-vpix review-ron review-ota review-margins review-order

review-vpix:
	@mkdir -p build/review
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) review_vpix_powerup --corner $$corner | tee build/review/vpix_$$corner.log; \
	done

review-ron:
	@mkdir -p build/review
	signoff sim $(CONFIG) review_switch_ron --corner ss_cold | tee build/review/ron_ss_cold.log

review-ota:
	@mkdir -p build/review
	for corner in ss_cold ss_hot; do \
	  signoff sim $(CONFIG) ota_open_loop --corner $$corner | tee build/review/ota_$$corner.log; \
	done

# edge order of the signal sample at the four corners
review-order:
	@mkdir -p build/review
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) review_sample_order --corner $$corner --schematic | tee build/review/order_$$corner.log; \
	done

# operating margins at the signal extremes, logged under build/review
review-margins:
	@mkdir -p build/review
	for corner in ss_hot ss_cold; do \
	  signoff sim $(CONFIG) review_margins --corner $$corner --schematic -j 1 \
	    --out build/review/margins.$$corner | tee build/review/margins_$$corner.log; \
	  grep -E '^[a-z][a-z0-9_]* = ' build/review/margins.$$corner/spec/review_margins/$$corner/run.log \
	    | tee -a build/review/margins_$$corner.log; \
	done

# block and row benches at the crossings of the specification's ranges,
# logged under build/review/crossings and not run by CI
crossings:
	sh review/crossings.sh
