Doubled wires
=============

Every local net of the analog blocks carries ``{cw}`` to vss, 0.15 fF at each sign-off corner.
In place of a layout, the doubled-wire study runs every bench of the sign-off configuration at
every corner with 0.3 fF on each such net, and shows how each row's margin moves.

The study has not been run yet. ``make wires`` runs it in about nine CPU-hours and replaces this
file with a generated table of each row's figure and margin at 0.15 and 0.3 fF side by side. The
section Doubled wires of *Benches and make targets* describes the target.

Only the target's plumbing has been tried, on the track bench at tt, with
``make wires WIRES_BENCH=track WIRES_CORNER=tt`` on commit 5f42a00. In the doubled run the header
included ``signoff/wires/doubled.spice`` after the corner's parameters, and ngspice takes the later
``.param``, as a separate deck showed by reading 0.3 fF from a capacitor of ``{cw}``. The track
rows did not move at four figures, as the centring path works in microseconds.

================================ ====== ========= ======= =======
Row (schematic)                  Corner Limit     0.15 fF 0.3 fF
================================ ====== ========= ======= =======
track_time_constant (us)         tt     min 39    77.67   77.67
track_transconductance (nS)      tt     max 1000  386.3   386.3
================================ ====== ========= ======= =======
