# Committed views

Every file here is generated and must not be edited. `make views` rebuilds the library from `frontcells/layout/library.toml` and copies the results here, and the rebuilt check of `signoff run signoff/primitives.toml` fails when a committed view differs from the one just built.

| folder | view | written by |
|---|---|---|
| spice | schematic subcircuit of each cell, from its parameters alone | `frontcells.layout.pair.spice` |
| lef | abstract of each cell | Magic `lef write -hide`, run by `frontcells.layout.build` |
| xschem | symbol of each cell, a primitive whose pins follow the subcircuit | `frontcells.layout.pair.symbol` |

An xschem schematic that uses a symbol must include the SPICE view of the same cell in its testbench.
