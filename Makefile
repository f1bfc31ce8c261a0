TCLSH ?= tclsh

.PHONY: test lib ci-lib clean

test:
	$(TCLSH) tests/all.tcl

lib:
	./bin/mercs chars/release.tcl build/lib/release

ci-lib:
	./bin/mercs chars/ci.tcl build/lib/ci

clean:
	rm -rf build
