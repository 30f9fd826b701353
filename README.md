# hayfet

A Python library of RF layout primitives, and one wideband LNA built from them (3.1 to 5 GHz, common-gate input,
cascode common-source gain, enable pin), on SKY130 with its 1.8 V devices and IHP SG13G2 with its 1.2 V CMOS, from one
design description. The plan is in the architecture document; the review table is doc/design_review.rst; the primitives'
API is doc/api.md; the LNA's sizing, and its figures on the schematic at every corner, are in doc/sizing.md.

The LNA takes VDD through 1 nH of bond wire into its own damped decoupling. Every figure is simulated with GND on an
ideal ground. On SKY130, inductance in GND, such as a bond wire, takes K below 1 and can make the LNA oscillate.

## The two commands

    make all      # installs the Python dependencies, builds every layout and netlist of both kits into build/
    make check    # the tests, the own layout checks, then every signoff configuration

`make KIT=sky130 prims` builds one kit's primitive instances. `.ci/run` is what CI runs: it installs what the flow
uses and calls `make all` and `make check` with an empty HOME.

## Tools it needs

The machine's Magic, Netgen, KLayout (with its Python module), xschem and ngspice, the process kits under PDK_ROOT
(sky130A and ihp-sg13g2), and **signoff**, the project's sign-off command, which judges DRC, LVS, extraction and every
specification row at every corner. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
item that failed stands in signoff/pending with its reason, and `make check` prints that list.

## Layout of the repository

| folder | holds |
|---|---|
| hayfet/kits | every kit fact the code uses: layers, drawing rules, devices, generators, supply, grid, read from the kits' files |
| hayfet/prims | the primitives, each a function (kit, sizes) -> cell plus its SPICE subcircuit |
| hayfet/checks | own checks: guard rings, spirals, no ideal element in the LNA's schematic, IHP's LU.b and wide-line spacing |
| hayfet/lna | the LNA's design description and its sizing |
| hayfet/measure | the figures that benches derive: operating point, S-parameters, noise figure, Rollett K, settling, IIP3, the spiral bench |
| characterisation | device tables per kit, with their generator |
| xschem | schematics of the instances, per kit, netlisted by xschem for LVS |
| benches | ngspice decks that signoff runs on the extracted netlists |
| signoff | the configurations, the locked limits (copied unchanged) and the open items |
| tests | pytest; tests/cases for inputs written here, tests/fixtures for files from elsewhere |
| doc | API, sizing, review table, figures |
