# Trim logic not found under a folder name with capitals

## 1 Failure

On a clean clone in a folder made by mktemp (/tmp/tmp.2JOtbWbWTg/ltia), every run of the trim bench stopped with "Error: measure tdone when(WHEN) : out of interval", so offset_trimmed and load_hold gave no value (`HOME= bash .ci/run`, commit 3bf0eb9). The deck's log showed "/tmp/tmp.2jotbwbwtg/ltia/build/rtl/ltia_trim.vvp: Unable to open input file". Earlier clean clones sat in folders with lower-case names and passed.

## 2 Cause

ngspice lowers the case of a .model line, its quoted d_cosim path included. The plain decks were not hit, because signoff links the module into each run folder under a lower-case name. benches/trim_search.py writes its own decks and passed the absolute path.

## 3 Fix

benches/signoff_deck.py links every d_cosim module into the run folder under a lower-case name and gives that name to sim_args. The trim bench in a clone under /tmp/CaseTest then gave offset_mv = 0.52057 at typ (`signoff sim signoff/ltia.toml trim --corner typ --samples 0`), and tests/test_signoff_deck.py covers the link.
