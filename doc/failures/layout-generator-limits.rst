Kit generator limits met while drawing
======================================

What failed
-----------

Three drawings of the kit's Magic generators did not match the schematic or the kit's KLayout deck.

- The OTA's Miller capacitors, 38.3 um squares, came out as 30 um squares.
- Transistors with gates of 0.42 um or longer and a top gate contact failed M2.b, since the generator ends
  the source and drain via strips 0.105 um from the gate bar.
- A lone two-finger nmos of 2 um fingers failed M2.d on its small Metal2 pads and M1.b beside its gate
  contact.

Cause
-----

The cap_cmim generator clips each side to its own wmax and lmax of 30 um without a warning. The via strips
and pads are drawn at the generator's minimum sizes.

Fix
---

The OTA script passes wmax and lmax of 40 um to the capacitor generator, draws the long-gate devices with
shorter via strips (viasrc and viadrn of 85 %, 60 % for xmcb, whose strips it then widens), and paints the
whole gate bar where a stub reaches it.
