* sections for the reuse key tests
.LIB bias
.include leaf.inc
.ENDL bias

* a section the deck does not call, so ngspice never looks for its library
.lib spare
.lib 'nowhere.lib' none
.endl spare
