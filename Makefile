SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
TEMPLATES := elbow8 elbow16
SOURCES := $(sort $(wildcard cells/*.sym))
# the dual-rail cells are wider than the tap reach in elbow8 (Row templates, Tap placement distance)
SOURCES_elbow8 := cells/inv.sym cells/tap.sym
SOURCES_elbow16 := $(SOURCES)
ELBOW := build/tool/elbow
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS := $(shell nproc)
PYTHON ?= python3

.PHONY: all tool views extract lib benches margins margins-check hand-check update-views area signoff unit test bench-tool bench-char bench-router fault-cell clean

all: lib signoff

tool:
	cmake -S . -B build/tool -DCMAKE_CXX_COMPILER=g++-12 -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/tool -j $(JOBS)

views: tool
	@for template in $(TEMPLATES); do \
	  rm -rf build/$$template/mag build/$$template/gds build/$$template/lef; \
	  sources="$(SOURCES_elbow8)"; [ $$template = elbow16 ] && sources="$(SOURCES_elbow16)"; \
	  $(ELBOW) build --template $$template $$sources -o build/$$template/mag || exit 1; \
	  MAG_DIR=build/$$template/mag GDS_DIR=build/$$template/gds LEF_DIR=build/$$template/lef \
	    $(MAGIC) src/magic/write_views.tcl > build/$$template/views.log 2>&1 \
	    || { tail -20 build/$$template/views.log; exit 1; }; \
	done
	$(ELBOW) site --template elbow16 -o build/elbow16/lef/elbow16_site.lef

# the tool and one cell again, for a fault of signoff; a fresh build folder, because the copy that
# signoff makes would otherwise build from the sources the cached paths name
fault-cell:
	rm -rf build/fault-tool
	cmake -S . -B build/fault-tool -DCMAKE_CXX_COMPILER=g++-12 -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/fault-tool -j $(JOBS) --target elbow
	build/fault-tool/elbow build --template $(TEMPLATE) $(SOURCE) -o build/$(TEMPLATE)/mag
	MAG_DIR=build/$(TEMPLATE)/mag GDS_DIR=build/$(TEMPLATE)/gds LEF_DIR=build/$(TEMPLATE)/lef CELLS="$(CELLS)" \
	  $(MAGIC) src/magic/write_views.tcl > build/$(TEMPLATE)/fault-views.log 2>&1

extract: views
	@for template in $(TEMPLATES); do \
	  signoff extract signoff/$$template.toml > build/$$template/extract.log 2>&1 \
	    || { tail -20 build/$$template/extract.log; exit 1; }; \
	done

# characterisation of every cell at every locked corner, then Liberty and Verilog
lib: extract
	@for template in $(TEMPLATES); do \
	  rm -rf build/char/$$template build/$$template/lib build/$$template/verilog; \
	  $(PYTHON) -m char.characterise --config signoff/$$template.toml --limits signoff/$$template.limits.toml \
	    --work build/char/$$template || exit 1; \
	  $(PYTHON) -m char.liberty --config signoff/$$template.toml --limits signoff/$$template.limits.toml \
	    --work build/char/$$template --lef build/$$template/lef --out build/$$template/lib || exit 1; \
	  $(PYTHON) -m char.verilog --config signoff/$$template.toml --limits signoff/$$template.limits.toml \
	    --lib build/$$template/lib --out build/$$template/verilog || exit 1; \
	done

# the bench decks of each template, with the cells' names filled in
benches:
	@for template in $(TEMPLATES); do \
	  mkdir -p build/benches/$$template; \
	  for deck in benches/*.sp; do \
	    sed "s/TEMPLATE__/$${template}__/g" $$deck > build/benches/$$template/$$(basename $$deck); \
	  done; \
	done

# the benches over the sections, temperatures and supplies that are not sign-off corners, and
# mismatch at the worst of them; writes the table of doc/spec.rst and benches/margins.csv
margins: benches
	$(PYTHON) -m benches.margins --config signoff/elbow8.toml

margins-check:
	$(PYTHON) -m benches.check_margins

hand-check:
	$(PYTHON) -m char.hand_check

# the table of cell areas against the kit's cells, from the committed views
area:
	$(PYTHON) scripts/area_table.py

# copies the views just built over the committed ones
update-views:
	@for template in $(TEMPLATES); do \
	  for kind in mag lef lib verilog; do \
	    rm -rf views/$$template/$$kind; mkdir -p views/$$template/$$kind; \
	    cp build/$$template/$$kind/* views/$$template/$$kind/; \
	  done; \
	done

signoff: benches
	@status=0; for template in $(TEMPLATES); do \
	  signoff run signoff/$$template.toml || status=1; \
	done; exit $$status

unit: tool
	cd build/tool && ctest --output-on-failure
	$(PYTHON) -m pytest -q char/tests benches/tests studies/gate/tests tests/files tests/area
	$(PYTHON) -m pytest -q -s tests/router
	$(PYTHON) -m pytest -q -s tests/order

test: unit lib
	$(MAKE) hand-check
	$(MAKE) signoff
	$(MAKE) margins-check

bench-tool: tool
	SOURCES_elbow8="$(SOURCES_elbow8)" SOURCES_elbow16="$(SOURCES_elbow16)" scripts/bench_tool.sh $(ELBOW)

bench-router: tool
	$(PYTHON) tests/router/bench.py

# one cell at one corner, counted in transients
bench-char: extract
	rm -rf build/bench-char
	$(PYTHON) -m char.characterise --config signoff/elbow8.toml \
	  --limits signoff/elbow8.limits.toml --work build/bench-char --corner tt --cell elbow8__inv_4

clean:
	rm -rf build
