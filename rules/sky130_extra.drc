# sky130 layout rules that sky130A_mr.drc leaves out or reports under another name
#
#   klayout -b -r rules/sky130_extra.drc -rd input=CELL.gds -rd report=CELL.lyrdb [-rd top_cell=NAME]
#
# Every category is named after the rule in the SkyWater periphery rules. Values are those
# for standard cells (inside areaid.sc) and are written out here rather than read from
# rules/sky130.toml, so the rule-table test can catch a table that drifts from the deck.

if !$input || !$report
  raise "sky130_extra.drc needs -rd input=GDS and -rd report=FILE"
end

source($input, $top_cell)
report("timingstrip sky130 extra rules", $report)
deep
threads(($thr || 1).to_i)

# drawn layers
nwell = polygons(64, 20)
diff = polygons(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
licon = polygons(66, 44)
npc = polygons(95, 20)
mcon = polygons(67, 44)
met1 = polygons(68, 20)
nsdm = polygons(93, 44)
psdm = polygons(94, 20)
hvtp = polygons(78, 44)
areaid_sc = polygons(81, 4)

# derived layers
difftap = diff + tap
gate = poly & diff
pfet = gate & nwell & psdm
pdiff = diff & psdm
ndiff = diff & nsdm
ptap = tap & psdm
ntap = tap & nsdm
licon_diff = licon.interacting(diff)
licon_tap = licon.interacting(tap)
licon_difftap = licon.interacting(difftap)
licon_poly = licon.interacting(poly).not_interacting(difftap)

# flags an inner shape whose enclosure is short on two adjacent sides, which leaves
# neither pair of opposite sides at the value
def short_on_adjacent_sides(outer, inner, value)
  short_edges = outer.enclosing(inner, value, projection).second_edges
  corners = short_edges.width(angle_limit(100.0), 1.dbu)
  inner.interacting(corners.polygons(1.dbu))
end

def square_cut(layer, size)
  layer.not(layer.rectangles.with_bbox_width(size).with_bbox_height(size))
end

# poly
# field poly edges on the gate outline are removed first, because they touch diff at zero distance
field_poly_edges = poly.not(diff).edges.not(gate.edges)
field_poly_edges.separation(diff.edges, 0.075, projection).output("poly.4", "poly.4 : min. spacing of field poly to diff : 0.075um")

gate_source_drain = gate.edges.and(poly.edges)
gate_ends = gate.edges.and(diff.edges)
diff.edges.enclosing(gate_source_drain, 0.25, projection).output("poly.7", "poly.7 : min. extension of diff beyond poly : 0.25um")
poly.edges.enclosing(gate_ends, 0.13, projection).output("poly.8", "poly.8 : min. extension of poly beyond diff : 0.13um")

# diffusion and tap
diff.width(0.15, euclidian).output("difftap.1", "difftap.1 : min. diff or tap width : 0.15um")
tap.width(0.15, euclidian).output("difftap.1", "difftap.1 : min. diff or tap width : 0.15um")

nwell.enclosing(pdiff, 0.18, euclidian).output("difftap.8", "difftap.8 : min. nwell enclosure of p+ diff : 0.18um")
pdiff.not(nwell).output("difftap.8", "difftap.8 : p+ diff outside nwell")

ndiff.separation(nwell, 0.34, euclidian).output("difftap.9", "difftap.9 : min. spacing of n+ diff to nwell : 0.34um")
ndiff.and(nwell).output("difftap.9", "difftap.9 : n+ diff inside nwell")

nwell.enclosing(ntap, 0.18, euclidian).output("difftap.10", "difftap.10 : min. nwell enclosure of n+ tap : 0.18um")
ntap.not(nwell).output("difftap.10", "difftap.10 : n+ tap outside nwell")

ptap.separation(nwell, 0.13, euclidian).output("difftap.11", "difftap.11 : min. spacing of p+ tap to nwell : 0.13um")
ptap.and(nwell).output("difftap.11", "difftap.11 : p+ tap inside nwell")

# implants
nsdm.width(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm width : 0.38um")
psdm.width(0.38, euclidian).output("psdm.1", "psdm.1 : min. psdm width : 0.38um")

pfet.not(hvtp).interacting(hvtp).output("hvtp.4", "hvtp.4 : pfet straddles or touches hvtp")
hvtp.separation(pfet, 0.18, euclidian).output("hvtp.4", "hvtp.4 : min. spacing of hvtp to pfet : 0.18um")

# licon
square_cut(licon, 0.17).output("licon.1", "licon.1 : licon must be a 0.17um square")

diff.enclosing(licon_diff, 0.04, euclidian).output("licon.5a", "licon.5a : min. diff enclosure of licon : 0.04um")
licon_diff.not(diff).not(tap).output("licon.5a", "licon.5a : licon on diff not inside diff")
short_on_adjacent_sides(diff, licon_diff, 0.06).output("licon.5c", "licon.5c : min. diff enclosure of licon on one of two adjacent sides : 0.06um")

# a tap that abuts diff is measured together with the diff
short_on_adjacent_sides(difftap, licon_tap, 0.12).output("licon.7", "licon.7 : min. tap enclosure of licon on one of two adjacent sides : 0.12um")

poly.enclosing(licon_poly, 0.05, euclidian).output("licon.8", "licon.8 : min. poly enclosure of poly licon : 0.05um")
licon_poly.not(poly).output("licon.8", "licon.8 : poly licon not inside poly")
short_on_adjacent_sides(poly, licon_poly, 0.08).output("licon.8a", "licon.8a : min. poly enclosure of poly licon on one of two adjacent sides : 0.08um")

# licon.11 is 0.05 for every fet inside areaid.sc and 0.055 elsewhere
licon_difftap.inside(areaid_sc).separation(gate, 0.05, euclidian).output("licon.11", "licon.11 : min. spacing of diff licon to gate inside areaid.sc : 0.05um")
licon_difftap.not_inside(areaid_sc).separation(gate, 0.055, euclidian).output("licon.11", "licon.11 : min. spacing of diff licon to gate : 0.055um")
licon_difftap.and(gate).output("licon.11", "licon.11 : diff licon overlaps a gate")

licon_poly.separation(difftap, 0.19, euclidian).output("licon.14", "licon.14 : min. spacing of poly licon to diff or tap : 0.19um")

npc.enclosing(licon_poly, 0.1, euclidian).output("licon.15", "licon.15 : min. npc enclosure of poly licon : 0.1um")
licon_poly.not(npc).output("licon.15", "licon.15 : poly licon not inside npc")

# mcon and metal 1
square_cut(mcon, 0.17).output("ct.1", "ct.1 : mcon must be a 0.17um square")

met1.enclosing(mcon, 0.03, euclidian).output("m1.4", "m1.4 : min. met1 enclosure of mcon : 0.03um")
mcon.not(met1).output("m1.4", "m1.4 : mcon not inside met1")
