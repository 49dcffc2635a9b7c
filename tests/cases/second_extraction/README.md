make_shared_diffusion.py is hand-written. Its main(path) writes shared_diffusion.gds with the
kit's layer numbers, and the tests call it to write that GDS into a temporary folder, because
git ignores *.gds. The layout holds three strips of n+ diffusion over the substrate:
gates of w 2 and w 1 on one stepped region, three gates of w 1 in a row, and a dummy whose two
sides are joined by li (vdd) beside one more device. Every gate net, vdd and the substrate tap
(vss) are labelled on li1.
Magic's netlist of the same layout is tests/fixtures/shared_diffusion.spice.
