# Logic bench: model build broken by a second build in the same folder

The first run of the logic bench in the working tree failed every model case with "the model did
not build". Verilator had generated the model in build/model/rtl/obj, and the C++ compile then
stopped on members missing from the generated root class
(`__Vfunc_..._quantizer__DOT__spread_node__182__code`).

Likely cause: `guarsyn/model.py` builds each logic variant in one fixed folder, which other runs
in the same tree use too, and the model sources changed while this build was in progress. The
generated code and the objects then came from two versions. Which of the two happened first was
not established. The same bench run on a copy of the tree, with its own build folder, built the
model and passed every case.

The hazard stays for CI. The model bench and the logic bench both call the model build with the
real logic, and signoff runs benches side by side, so two builds can start on a clean clone in the
same folder at once.

Fix: the model driver now takes an exclusive lock on its build folder before it checks and builds
the binary, so a second caller waits and reuses the first one's result (see the note on concurrent
model builds).
