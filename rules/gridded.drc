# Gridded rules GR.1 to GR.7 of one cell, against its fold file.
# klayout -b -r rules/gridded.drc -rd gds=CELL.gds -rd fold=CELL.fold -rd report=CELL.txt

# TEMPLATE
# Copies of numbers in layout/template.tcl, in um or tracks. tests/gridcheck.test
# holds each to the template and fails on any other length literal in this deck.
PITCH = 0.51
TRACK = 0.18
GATE_L = 0.13
LEG_MIN = 2
STRIP_HALF = 0.15
SITE_H = 3.78
ZONE = 6 # tracks between the p rows of a double-height cell

# Strip edges by row. A single-height cell has rows n and p, a double-height
# cell nb, pb, pt and nt from the bottom, with merged p strips m across the
# zone between rows pb and pt.
N_EDGE = 0.59 # bottom of n and nb
P_EDGE = 3.18 # top of p
PB_EDGE = 3.24 # top of pb
PT_EDGE = 4.32 # bottom of pt
NT_EDGE = 6.97 # top of nt
EDGES = {
  1 => { "n" => [:bottom, N_EDGE], "p" => [:top, P_EDGE] },
  2 => { "nb" => [:bottom, N_EDGE], "pb" => [:top, PB_EDGE],
         "pt" => [:bottom, PT_EDGE], "nt" => [:top, NT_EDGE] }
}
MERGED = [PB_EDGE, PT_EDGE]

class GridError < StandardError; end

# INPUTS
[["gds", $gds], ["fold", $fold], ["report", $report]].each do |key, value|
  raise GridError, "gridded.drc: no #{key}; give -rd #{key}=PATH" if value.to_s.empty?
end
raise GridError, "#{$gds}: cannot read the GDS" unless File.readable?($gds)
raise GridError, "#{$fold}: cannot read the fold file" unless File.readable?($fold)

# FOLD FILE
# Rows in file order, each a list of slots: [:leg, name, size, left, gate,
# right] or [:break]
def read_fold(path)
  cell = nil
  max = {}
  rows = {}
  row = nil
  File.readlines(path).each_with_index do |line, index|
    where = "#{path}:#{index + 1}"
    words = line.split("#", 2)[0].split
    next if words.empty?
    count = { "cell" => 2, "max" => 3, "row" => 2, "leg" => 6, "break" => 1 }[words[0]]
    raise GridError, "#{where}: unknown line '#{words[0]}'" unless count
    if words.size != count
      raise GridError, "#{where}: '#{words[0]}' takes #{count - 1} fields, not #{words.size - 1}"
    end
    case words[0]
    when "cell"
      cell = words[1]
    when "max"
      raise GridError, "#{where}: '#{words[2]}' is no whole number of tracks" unless words[2] =~ /\A[1-9][0-9]*\z/
      max[words[1]] = words[2].to_i
    when "row"
      row = words[1]
      raise GridError, "#{where}: row #{row} given twice" if rows.key?(row)
      rows[row] = []
    when "leg"
      raise GridError, "#{where}: leg before any row" unless row
      raise GridError, "#{where}: '#{words[2]}' is no whole number of tracks" unless words[2] =~ /\A[1-9][0-9]*\z/
      rows[row] << [:leg, words[1], words[2].to_i, words[3], words[4], words[5]]
    when "break"
      raise GridError, "#{where}: break before any row" unless row
      rows[row] << [:break]
    end
  end
  raise GridError, "#{path}: no cell line" unless cell
  raise GridError, "#{path}: no row" if rows.empty?
  rows.each_key do |name|
    raise GridError, "#{path}: row #{name} has no max line" unless max.key?(name) || name == "m"
  end
  [cell, max, rows]
end

# Strips of a fold row as [first slot, legs, size], slots counted from 1
def fold_strips(path, row, slots)
  strips = []
  current = nil
  slots.each_with_index do |slot, index|
    if slot[0] == :break
      current = nil
      next
    end
    if current && current[2] != slot[2]
      raise GridError, "#{path}: row #{row} joins legs of sizes #{current[2]} and #{slot[2]} in one strip"
    end
    if current
      current[1] += 1
    else
      current = [index + 1, 1, slot[2]]
      strips << current
    end
  end
  strips
end

cell_name, fold_max, fold_rows = read_fold($fold)

# LAYOUT
source($gds)
layout = source.layout
dbu = layout.dbu
um = lambda { |value| value * dbu }

activ = input(1, 0)
gatpoly = input(5, 0)
boundary = input(189, 4)
[["Activ (1/0)", activ], ["GatPoly (5/0)", gatpoly], ["prBoundary (189/4)", boundary]].each do |name, layer|
  raise GridError, "#{$gds}: layer #{name} is missing" if layer.is_empty?
end

frame = boundary.data.bbox
left = um.call(frame.left)
height = um.call(frame.height)
rows_high = (height / SITE_H).round
unless EDGES.key?(rows_high) && (height - rows_high * SITE_H).abs < 1e-6
  raise GridError, format("%s: cell height %.3f um is neither %.2f nor %.2f um", $gds, height, SITE_H, 2 * SITE_H)
end

gates = (activ & gatpoly).merged.data
strips = activ.interacting(gatpoly).merged.data

items = []
item = lambda do |rule, x, y, text|
  items << format("item %s x=%.3f y=%.3f %s", rule, x, y, text)
end

near = lambda { |a, b| (a - b).abs < 0.0005 }
slot_of = lambda { |x| ((x - left) / PITCH).round }

# Row of a strip from its place
row_of = lambda do |bottom, top|
  if rows_high == 1
    (bottom + top) / 2 < SITE_H / 2 ? "n" : "p"
  elsif bottom < MERGED[0] - 1e-6 && top > MERGED[1] + 1e-6
    "m"
  else
    centre = (bottom + top) / 2
    if centre < SITE_H / 2 then "nb"
    elsif centre < SITE_H then "pb"
    elsif centre < 3 * SITE_H / 2 then "pt"
    else "nt"
    end
  end
end

# GR.1 GATES
gate_boxes = []
gates.each do |polygon|
  box = polygon.bbox
  x = um.call(box.center.x)
  y = um.call(box.center.y)
  length = um.call(box.width)
  unless polygon.is_box?
    item.call("GR.3", x, y, "gate is no rectangle, so it does not cross its strip edge to edge")
  end
  unless near.call(length, GATE_L)
    item.call("GR.1", x, y, format("gate length %.3f um, not %.2f um", length, GATE_L))
  end
  offset = x - left - slot_of.call(x) * PITCH
  unless near.call(offset, 0)
    item.call("GR.1", x, y, format("gate centre %.3f um off the poly grid", offset))
  end
  gate_boxes << box
end

# STRIPS
layout_strips = Hash.new { |hash, key| hash[key] = [] }
strips.each do |polygon|
  box = polygon.bbox
  x0 = um.call(box.left)
  x1 = um.call(box.right)
  bottom = um.call(box.bottom)
  top = um.call(box.top)
  x = um.call(box.center.x)
  y = um.call(box.center.y)
  row = row_of.call(bottom, top)

  # GR.2
  unless polygon.is_box?
    item.call("GR.2", x, y, "transistor Activ is no rectangle")
  end

  # GR.3
  inside = gate_boxes.select { |gate| gate.overlaps?(box) }
  inside.each do |gate|
    next if gate.bottom == box.bottom && gate.top == box.top
    item.call("GR.3", um.call(gate.center.x), um.call(gate.center.y),
              format("gate spans %.3f to %.3f um of a strip from %.3f to %.3f um",
                     um.call(gate.bottom), um.call(gate.top), bottom, top))
  end

  # GR.4
  tracks = (top - bottom) / TRACK
  size = tracks.round
  greatest = if row == "m"
               fold_max.fetch("pb", 0) + ZONE + fold_max.fetch("pt", 0)
             else
               fold_max.fetch(row, 0)
             end
  if !near.call(tracks * TRACK, size * TRACK)
    item.call("GR.4", x, y, format("strip height %.3f um is no whole number of %.2f um tracks", top - bottom, TRACK))
  elsif size < LEG_MIN || size > greatest
    item.call("GR.4", x, y, "strip of #{size} tracks outside #{LEG_MIN} .. #{greatest} of row #{row}")
  end

  # GR.5
  if row == "m"
    unless bottom < MERGED[0] && top > MERGED[1]
      item.call("GR.5", x, y, "merged strip does not cover the zone #{MERGED[0]} to #{MERGED[1]} um")
    end
  else
    side, edge = EDGES[rows_high][row]
    at = side == :bottom ? bottom : top
    unless near.call(at, edge)
      item.call("GR.5", x, y, format("row #{row} strip #{side} edge at %.3f um, not %.2f um", at, edge))
    end
  end

  # GR.6
  [x0, x1].each do |ending|
    column = ((ending - left) / PITCH - 0.5).round
    distance = (ending - left - (column + 0.5) * PITCH).abs
    if distance > STRIP_HALF + 0.0005
      item.call("GR.6", ending, y, format("strip end %.3f um from contact column %d", distance, column))
    end
  end

  slots = inside.map { |gate| slot_of.call(um.call(gate.center.x)) }.sort
  layout_strips[row] << [slots.first || 0, slots.size, size, x, y] unless slots.empty?
end

# GR.7 AGAINST THE FOLD FILE
fold_counts = {}
(fold_rows.keys | layout_strips.keys).sort.each do |row|
  ours = layout_strips[row].sort_by(&:first)
  theirs = fold_rows.key?(row) ? fold_strips($fold, row, fold_rows[row]) : []
  drawn = ours.map { |strip| strip[0, 3] }
  drawn.each_with_index do |strip, index|
    next if theirs.include?(strip)
    item.call("GR.7", ours[index][3], ours[index][4],
              "row #{row} strip of #{strip[1]} legs of #{strip[2]} tracks from slot #{strip[0]} is not in the fold file")
  end
  theirs.each do |strip|
    next if drawn.include?(strip)
    x = left + (strip[0] + (strip[1] - 1) / 2.0) * PITCH
    y = EDGES[rows_high].key?(row) ? EDGES[rows_high][row][1] : 0.0
    item.call("GR.7", x, y,
              "row #{row} strip of #{strip[1]} legs of #{strip[2]} tracks from slot #{strip[0]} of the fold file is not drawn")
  end
  fold_counts[row] = drawn
end

# The counts below are the layout's, for a check against the fold reader.
slots_drawn = fold_counts.values.flatten(1).map { |strip| strip[0] + strip[1] - 1 }.max || 0
slots_folded = fold_rows.values.map do |slots|
  last = slots.rindex { |slot| slot[0] == :leg }
  last ? last + 1 : 0
end.max
if slots_drawn != slots_folded
  item.call("GR.7", left, 0.0, "#{slots_drawn} slots drawn, #{slots_folded} in the fold file")
end

# REPORT
lines = ["gridcheck #{cell_name}", "gds #{$gds}", "fold #{$fold}"]
lines += items
fold_counts.each do |row, drawn|
  lines << "count strips #{row} #{drawn.size}"
  drawn.group_by { |strip| strip[2] }.sort.each do |size, group|
    lines << "count legs #{row} #{size} #{group.sum { |strip| strip[1] }}"
  end
  lines << "count slots #{row} #{drawn.map { |strip| strip[0] + strip[1] - 1 }.max || 0}"
end
lines << "items #{items.size}"
File.write($report, lines.join("\n") + "\n")
