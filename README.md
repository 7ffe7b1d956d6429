# Waskel

Waskel is a Tcl library of analog layout primitives for Magic, and a microwatt reference laid out from them.
Primitives (package `waskel`, each takes a kit's rule table): guard ring, 3x3 bipolar array 8:1, and later the
common-centroid pair with dummies, the ratioed mirror, the interdigitated resistor string and the unit MiM array.
Blocks: a sub-1 V Banba band-gap on SKY130 at 1.8 V (the same schematic on SG13G2 at 1.2 V), a code-scaled
bias distributor and a split unit-capacitor array. Built so far: the band-gap's bipolar array cell `bgr_qarray`.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view that exists: netlists from the xschem schematics, layouts from Magic batch into `build/` |
| `make test` | the test command: tcltest suites (`tests/all.tcl`), `make check-layout`, then `signoff run` for each block |

Other targets: `make check-layout` (the project's own KLayout check of guard rings), `make signoff`, `make views`
(copies freshly built netlists over the committed ones), `make characterise` (tables in docs/reports from
`signoff sim` on the extracted cells; not a sign-off).

## Sign-off

The project needs the machine's `signoff` command. It judges the specification in `signoff/*.limits.toml`, locked
and never edited. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints.

## Benches

Path that ran: signoff only, for one characterisation bench of `bgr_qarray` (blocks/bgr/tb/qarray_dvbe.spice,
through `make characterise`). The band-gap benches and the CACE and tclsh paths come with the band-gap schematic.

## Needs

Magic, xschem, netgen, ngspice, KLayout with `$PYTHON_EXE` holding its Python module, tclsh, `signoff`, and
`$PDK_ROOT` with sky130A. `.ci/run` installs the Debian packages it calls and fails if a tool is missing.
