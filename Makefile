TCLSH ?= tclsh
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -fPIC -Wall -Wextra
NUM := build/mercsnum/mercsnum.so

.PHONY: test num lib ci-lib clean

test: num
	$(TCLSH) tests/all.tcl

num: $(NUM)

$(NUM): src/mercsnum.cpp
	mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -shared -DUSE_TCL_STUBS -I/usr/include/tcl8.6 -I/usr/include/eigen3 \
		$< -o $@ -ltclstub8.6

CORNERS := tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c
PATHS := $(foreach corner,$(CORNERS),$(corner):DFFHQNx1_ASAP7_75t_R $(corner):DFFHQNx3_ASAP7_75t_R)

lib: num
	./bin/mercs chars/release.tcl build/lib/release
	./bin/mercs chars/two_flop.tcl build/lib/release build/reports/two_flop.md $(PATHS)
	./bin/mercs chars/when_tables.tcl build/lib/release

ci-lib: num
	./bin/mercs chars/ci.tcl build/lib/ci

clean:
	rm -rf build
