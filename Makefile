SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
TEMPLATES := elbow8 elbow16
SOURCES := $(sort $(wildcard cells/*.sym))
ELBOW := build/tool/elbow
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS := $(shell nproc)

.PHONY: all tool views update-views signoff unit test bench-tool clean

all: views signoff

tool:
	cmake -S . -B build/tool -DCMAKE_CXX_COMPILER=g++-12 -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/tool -j $(JOBS)

views: tool
	@for template in $(TEMPLATES); do \
	  rm -rf build/$$template/mag build/$$template/gds build/$$template/lef; \
	  $(ELBOW) build --template $$template $(SOURCES) -o build/$$template/mag || exit 1; \
	  MAG_DIR=build/$$template/mag GDS_DIR=build/$$template/gds LEF_DIR=build/$$template/lef \
	    $(MAGIC) src/magic/write_views.tcl > build/$$template/views.log 2>&1 \
	    || { tail -20 build/$$template/views.log; exit 1; }; \
	done
	$(ELBOW) site --template elbow16 -o build/elbow16/lef/elbow16_site.lef

# copies the views just built over the committed ones
update-views: views
	@for template in $(TEMPLATES); do \
	  for kind in mag lef; do \
	    rm -rf views/$$template/$$kind; mkdir -p views/$$template/$$kind; \
	    cp build/$$template/$$kind/* views/$$template/$$kind/; \
	  done; \
	done

signoff:
	@status=0; for template in $(TEMPLATES); do \
	  signoff run signoff/$$template.toml || status=1; \
	done; exit $$status

unit: tool
	cd build/tool && ctest --output-on-failure

test: unit views
	$(MAKE) signoff

bench-tool: tool
	scripts/bench_tool.sh $(ELBOW)

clean:
	rm -rf build
