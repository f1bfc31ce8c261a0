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

lib: num
	./bin/mercs chars/release.tcl build/lib/release

ci-lib: num
	./bin/mercs chars/ci.tcl build/lib/ci

clean:
	rm -rf build
