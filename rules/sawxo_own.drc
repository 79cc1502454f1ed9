# SAWXO own DRC deck (KLayout DRC, Ruby DSL) on IHP SG13G2.
#
# Latch-up and wide-metal spacing rules, checked on the macro's own layout
# beside the kit's deck. Each rule is one report category:
#   LU_b             N+ Activ outside NWell farther than 20 um from a substrate tie
#   M1_wide_space    Metal1 > 0.30 um wide, run > 1 um: space >= 0.22 um
#   Mx_wide_space    Metal2..Metal5 > 0.39 um wide, run > 1 um: space >= 0.24 um
#   Mx_wide10_space  Metal1..Metal5 > 10 um wide, run > 10 um: space >= 0.60 um
#   TM2_wide_space   TopMetal2 > 5 um wide, run > 50 um: space >= 5 um
# Values from the SG13G2 Layout Rules: 5.16 Metal1 (M1.e, M1.f),
# 5.17 Metal(n) (Mn.e, Mn.f), 5.25 TopMetal2 (TM2.bR), 7.2 Latch-up (LU.b).
#
# Batch run, one thread:
#   klayout -b -r rules/sawxo_own.drc -rd input=X.gds -rd top_cell=TOP -rd report=Y.lyrdb
# -rd sets $input, $top_cell and $report; a missing one, a missing file or a
# missing top cell stops the run with an error, never with an empty report.

raise "sawxo_own.drc: no input layout (-rd input=FILE.gds)" if $input.to_s.empty?
raise "sawxo_own.drc: no top cell (-rd top_cell=NAME)" if $top_cell.to_s.empty?
raise "sawxo_own.drc: no report file (-rd report=FILE.lyrdb)" if $report.to_s.empty?
raise "sawxo_own.drc: input layout #{$input} does not exist" unless File.file?($input.to_s)

source($input.to_s, $top_cell.to_s)
raise "sawxo_own.drc: #{$input} has no cell #{$top_cell}" unless source.layout.cell($top_cell.to_s)
report("SAWXO own rules: latch-up and wide-metal spacing", $report.to_s)

flat
threads(1)
verbose(false)

# Layers: GDS layer/datatype and names as in the kit's KLayout layer table
activ  = polygons(1, 0).merged                  # Activ.drawing
psd    = polygons(14, 0).merged                 # pSD.drawing: P+ implant
nsd_bl = polygons(7, 21).merged                 # nSD.block: no N+ implant
nwell  = polygons(31, 0).merged                 # NWell.drawing
ind    = polygons(27, 0).merged                 # IND.drawing: inductor area (TM2.bR not checked there)

# Drawn metal and fill are both on the mask.
def mask_metal(layer)
  (polygons(layer, 0) + polygons(layer, 22)).merged   # <layer>.drawing + <layer>.filler
end
m1  = mask_metal(8)                             # Metal1
mx  = { "Metal2" => mask_metal(10), "Metal3" => mask_metal(30),
        "Metal4" => mask_metal(50), "Metal5" => mask_metal(67) }
tm2 = mask_metal(134)                           # TopMetal2

# ---------------------------------------------------------------------------
# LU_b (kit rule LU.b, 20 um): every part of N+ Activ outside NWell lies within
# 20 um of a substrate tie. N+ is Activ with neither pSD nor nSD.block (nSD is
# implied where pSD is absent); a tie is pSD Activ outside NWell. The ties are
# grown by a 20 um disk (Minkowski sum), so the marker is the far part itself,
# not the whole N+ area. The disk's 256 vertices lie on the circle: it stays
# inside it (at most 2 nm short), so no part beyond 20 um passes.
lu_b_um = 20.0
nplus = activ.not(psd).not(nsd_bl).not(nwell)
ties  = activ.and(psd).not(nwell)
r_dbu = (lu_b_um / dbu).round
disk  = RBA::Polygon::new((0...256).map do |i|
  a = 2.0 * Math::PI * i / 256
  RBA::Point::new((r_dbu * Math.cos(a)).round, (r_dbu * Math.sin(a)).round)
end)
reach = DRC::DRCLayer::new(self, ties.data.minkowski_sum(disk))
nplus.not(reach).output("LU_b",
  "LU.b: N+ Activ outside NWell farther than #{lu_b_um} um from every pSD substrate tie")

# ---------------------------------------------------------------------------
# Wide-metal spacing. A shape is wide where it is strictly wider than w: the
# opening sized(-w/2).sized(+w/2) keeps exactly those parts. Its edges that are
# real metal boundary ("wide edges") are checked against each other and
# against the remaining metal edges, so each facing pair is one marker, never
# two. The run is the edges' projection on each other; projection_limits keeps
# runs of at least run + 1 dbu, so a run of exactly the limit passes.
def wide_space(metal, width_um, run_um, space_um, exclude = nil)
  half  = width_um / 2.0
  edges = metal.edges
  edges = edges.outside_part(exclude) if exclude
  wide  = metal.sized(-half.um).sized(half.um).edges.and(edges)
  other = edges.not(wide)
  limit = projection_limits((run_um + dbu).um, nil)
  wide.space(space_um.um, projection, limit) + wide.sep(other, space_um.um, projection, limit)
end

# M1_wide_space (kit rule M1.e): Metal1 wider than 0.30 um, run above 1 um
wide_space(m1, 0.30, 1.0, 0.22).output("M1_wide_space",
  "M1.e: Metal1 wider than 0.3 um, parallel run above 1 um: space at least 0.22 um")

# Mx_wide_space (kit rules M2.e..M5.e): Metal2..Metal5 wider than 0.39 um, run above 1 um
mx.values.map { |m| wide_space(m, 0.39, 1.0, 0.24) }.inject(:+).output("Mx_wide_space",
  "Mn.e: Metal2..Metal5 wider than 0.39 um, parallel run above 1 um: space at least 0.24 um")

# Mx_wide10_space (kit rules M1.f..M5.f): Metal1..Metal5 wider than 10 um, run above 10 um
[m1, *mx.values].map { |m| wide_space(m, 10.0, 10.0, 0.6) }.inject(:+).output("Mx_wide10_space",
  "Mn.f: Metal1..Metal5 wider than 10 um, parallel run above 10 um: space at least 0.6 um")

# TM2_wide_space (kit rule TM2.bR): TopMetal2 wider than 5 um, run above 50 um; not in IND
wide_space(tm2, 5.0, 50.0, 5.0, ind).output("TM2_wide_space",
  "TM2.bR: TopMetal2 wider than 5 um, parallel run above 50 um: space at least 5 um (not within IND)")
