# Brief common to every helper session (read fully)

You work in the project's git repository (branch main) of ebb-scan, a Tcl package run inside Magic 8.3 that
draws, extracts, characterises and routes double-height (5.44 um) flip-flops for sky130_fd_sc_hd rows.
Read first: ../shared/reference/INDEX.md, ../shared/reference/specification.txt (the user's own text:
cite it in files only by title and paragraph first words, e.g. 'the ebb-scan specification, paragraph "CI must
run this check"', never by file name), ../shared/tool-facts.md (traps found by running the tools here), and
docs/layout-of-the-project.md (our conventions: paths, names, ports, corners). The open issue is printed by
the command `issues show N` (the brief names N); read it: it is the acceptance text.

Registry rules (binding):
- Registries: ask one only for packages that the project imports, never for another project's source or test data.
- What was refused is not asked for again by another name, route or site.

Other binding rules:
- The machine has 8 cores shared by several sessions: run at most 2 heavy jobs at once; one thread per ngspice
  run; fixed seeds; limits by count (iterations, bisection steps), never by seconds.
- Use a build folder of your own, outside the repository (the brief names it: `make BUILD=<your folder>/build ...`,
  `EBB_BUILD=...`), never the repository's own build/, so that sessions do not overwrite each other's runs.
- Never write under $PDK_ROOT. Magic: `extract path DIR` before `extract all`; run Magic with
  `</dev/null` and catch every Tcl error with `exit 1` (Magic exits 0 after a Tcl error).
- Commit only sources, small LEF/Liberty/Verilog/CDL files and short reports. Never GDS, .ext, .spef, .def, .log,
  waveforms (build/ is git-ignored: put every generated file under a build folder).
- No device is painted by hand; no kit cell is copied or renamed (only the kit's tap cell, as a neighbour, and kit
  cells as neighbours/logic in test contexts and the block).
- Never waive a rule or loosen a check to pass; never make the design weaker so that a fault gets caught.
- A check that can't run fails: missing tool/file/report section, unparsed line, crash, time-out, undecided -> FAIL,
  never pass/zero/skip. Each gate gets: a test that removes or garbles its input and must fail; cases just past
  its limit on each side (must fail) and just inside (must pass); for multi-item gates (corners, contexts, tools,
  pins) a case where one item alone fails while the rest pass, on each side of the limit.
- Every worst/least/greatest value judged or written has a test on unequal inputs, in both orders.
- Planted faults are patches in tests/faults/ (first lines: a comment saying it is a deliberate test bug; its
  comments claim nothing false) that a test applies to a COPY of the tree (never a switch in the product).
- Tests: tcltest files tests/<area>.test, test names <area>-<topic>-N.M, expected answers computed independently
  of the code under test. Test inputs we write go in tests/cases/, files taken from elsewhere in tests/fixtures/.
  A test that fails and can't be fixed stays in and gets a line in unmet/<area>.txt (`<test or item> | <reason>`).
- Writing: say what was run or read and what wasn't; never claim 'verified'/'reviewed' beyond what was done; no file
  says that a person did something. A figure in docs names the command, commit and corner that made it.
- Name no process or kit that is not on this machine (a wrong-kit test uses the made-up name `nokit`).
- Language: Tcl first (Magic Tcl, tclsh, tcltest); KLayout Python where KLayout is driven; SPICE; Makefiles.
- Git: other sessions commit to the same repository at the same time. Commit only your own files
  (`git add <your paths>`; `git commit -m ...`), never `git add -A`, never reset/checkout/stash others' work,
  and re-try a commit if the index is locked. Don't edit files owned by another part; if you need a change
  there, say so in your final report.
- CI budget: the whole `.ci/run` must end within 60 minutes on 2-8 cores; your part's tests should take a few
  minutes at most (say how long they took).
- Make: the top Makefile includes `mk/*.mk`; each part owns its own `mk/<part>.mk` with its targets. Each
  target's output goes to <build>/<cell>/<step>/. Use `$(PDK_ROOT)` and fail clearly if it is unset.
- When you finish, reply with: what you built (files), what you ran and its results (times), what is left
  unmet and why (also in unmet/<area>.txt), and anything you need from other parts.
