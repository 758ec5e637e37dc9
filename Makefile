# ---------------------------------------------------------------------------
# Makefile  PEPLIX build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/peplix.toml
CORNER  ?= tt
CORNERS := tt ss_hot ff_cold ss_cold

.PHONY: all gmid gmid-build test frame sim signoff review review-vpix review-ron review-ota pending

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

signoff: gmid-build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# design-review runs, logged under build/review
review: review-vpix review-ron review-ota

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
