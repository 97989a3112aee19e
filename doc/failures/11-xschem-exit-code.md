# xschem netlist exits with code 10

The first jarnic_lna symbol gave its pins the directions in and out, while the schematic's pins were iopin. xschem then wrote the netlist but exited with code 10, which stopped `make`. Every pin of the symbols is now inout, as in the schematics, and the Makefile also checks that the netlist holds its `.subckt`.
