Errors in the first run of the array's layout script
====================================================

Magic's own check at the end of the first full run of ``layout/dp_warray.tcl`` found 19 errors of two kinds, and
Magic moved the labels of P0 to N3 off metal.

- capm.11: the VSS line beside each divider column was 0.97 um from the bottom capacitors' MIM layer, and the rule
  asks 1.34 um of metal3 that is not the capacitor's own plate. The line was moved further out.
- via2 and metal2 spacing: the link of the lowest top capacitor landed at the height of the pair row's gate track of
  the same node, so two via2 cuts on one link were too close. The columns were moved so that no capacitor's link
  lands on a gate track.
- The input labels had been placed on the capacitors' top plates, which are metal4 of the generated cell and not of
  the top cell, so they were not on metal in the top cell. Every port label now has its own small piece of metal
  under it in the top cell.

The next run found no error in Magic's check, and ``signoff run --only drc,lvs,pex`` then passed both decks and LVS.
