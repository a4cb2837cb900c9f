BIAS_NETS = %w[PBIAS NBIAS VCI]
RAILS = { "PMOS" => "VDD", "NMOS" => "VSS" }
TAP_TYPES = { "PMOS" => "n+", "NMOS" => "p+" }

# A ring side must hold a row of 0.17 um licons (licon.1) with the kit's 0.12 um
# tap enclosure of licon (licon.7) on both sides, so 0.41 um.
RING_WIDTH = 0.41

def fail_now(message)
  puts "guard_ring: FAIL, #{message}"
  $stdout.flush
  exit(1)
end

# INPUTS

fail_now("no layout given (-rd gds=FILE)") unless $gds && !$gds.empty?
fail_now("no cell given (-rd cell=NAME)") unless $cell && !$cell.empty?
fail_now("layout #{$gds} does not exist") unless File.file?($gds)
schematic_path = ($schematic && !$schematic.empty?) ? $schematic : "cells/sky130/ring_combined.spice"
fail_now("schematic #{schematic_path} does not exist") unless File.file?(schematic_path)

begin
  source($gds, $cell)
rescue StandardError => error
  fail_now("layout #{$gds} cannot be read: #{error.message.sub(/ in Layout::read$/, '')}")
end
flat
dbu = source.layout.dbu

# SCHEMATIC

# The bias devices of the schematic and their signatures: kind, the bias net on
# the gate and the bias nets on source and drain, which are interchangeable.
def signature(kind, gate, ends)
  gate_net = BIAS_NETS.include?(gate) ? gate : "-"
  [kind, gate_net, ends.select { |net| BIAS_NETS.include?(net) }.sort]
end

lines = []
File.readlines(schematic_path).each do |line|
  line = line.strip
  if line.start_with?("+") && !lines.empty?
    lines[-1] += " " + line[1..-1]
  else
    lines << line
  end
end
expected = []
lines.each do |line|
  next unless line =~ /^[XM]/i
  words = line.split
  next if words.size < 6
  name, drain, gate, source_net = words[0..3]
  model = words[5]
  kind = model =~ /pfet/i ? "PMOS" : (model =~ /nfet/i ? "NMOS" : nil)
  next unless kind
  next unless [drain, gate, source_net].any? { |net| BIAS_NETS.include?(net) }
  expected << { name: name.sub(/^X/i, ""), signature: signature(kind, gate, [drain, source_net]) }
end
fail_now("the schematic #{schematic_path} has no transistor on #{BIAS_NETS.join(', ')}") if expected.empty?

# LAYERS

diff = input(65, 20)
poly = polygons(66, 20)
poly_res = polygons(66, 13)
tap = polygons(65, 44)
nsdm = polygons(93, 44)
psdm = polygons(94, 20)
nwell = polygons(64, 20)
licon = polygons(66, 44)
li = polygons(67, 20)
mcon = polygons(67, 44)
met1 = polygons(68, 20)
via1 = polygons(68, 44)
met2 = polygons(69, 20)
via2 = polygons(69, 44)
met3 = polygons(70, 20)
via3 = polygons(70, 44)
met4 = polygons(71, 20)
capm = polygons(89, 44)
label_layers = { "li" => [67, 5], "met1" => [68, 5], "met2" => [69, 5], "met3" => [70, 5], "met4" => [71, 5] }
labels_on = label_layers.map { |name, (layer, datatype)| [name, labels(layer, datatype)] }.to_h

problems = []
{ "diff (65/20)" => diff, "poly (66/20)" => poly, "tap (65/44)" => tap, "nsdm (93/44)" => nsdm,
  "psdm (94/20)" => psdm, "nwell (64/20)" => nwell, "licon (66/44)" => licon, "li1 (67/20)" => li,
  "mcon (67/44)" => mcon, "met1 (68/20)" => met1 }.each do |name, layer|
  problems << "layer #{name} is empty" if layer.is_empty?
end

label_texts = labels_on.values.flat_map { |layer| layer.data.each.map { |text| text.string } }
(BIAS_NETS + RAILS.values.uniq).each do |net|
  problems << "label #{net} is missing" unless label_texts.include?(net)
end

# DEVICES

# Poly resistor bodies are neither gates nor wires, and a via3 on a MIM lands on
# the top plate, not on the m3 bottom plate below it.
gate = poly.and(diff).not(poly_res)
pgate = gate.and(nwell).and(psdm)
ngate = gate.not(nwell).and(nsdm)
channel_free = diff.not(poly)
psd = channel_free.and(psdm).and(nwell)
nsd = channel_free.and(nsdm).not(nwell)
poly_wire = poly.not(poly_res)
ntap = tap.and(nsdm).and(nwell)
ptap = tap.and(psdm).not(nwell)
via3_plain = via3.not(capm)
via3_plate = via3.and(capm)

extract_devices(mos3("PMOS"), { "SD" => psd, "G" => pgate, "tG" => poly_wire })
extract_devices(mos3("NMOS"), { "SD" => nsd, "G" => ngate, "tG" => poly_wire })

# CONNECTIVITY

[psd, nsd, ntap, ptap, poly_wire].each { |layer| connect(layer, licon) }
connect(licon, li)
connect(li, mcon)
connect(mcon, met1)
connect(met1, via1)
connect(via1, met2)
connect(met2, via2)
connect(via2, met3)
connect(met3, via3_plain)
connect(via3_plain, met4)
connect(capm, via3_plate)
connect(via3_plate, met4)
{ "li" => li, "met1" => met1, "met2" => met2, "met3" => met3, "met4" => met4 }.each do |name, layer|
  connect(layer, labels_on[name])
end

extracted = netlist
# Fingers of one transistor come out as parallel devices, and are judged as one
extracted.combine_devices
top = extracted.top_circuit_count == 1 ? extracted.circuit_by_name(source.cell_name) : nil
fail_now("the netlist of #{source.cell_name} could not be extracted") unless top
l2n = l2n_data

def net_names(net)
  net && !net.name.to_s.empty? ? net.name.split(",") : []
end

def net_text(net)
  return "-" unless net
  net.name.to_s.empty? ? net.expanded_name : net.name
end

found = []
top.each_device do |device|
  kind = device.device_class.name
  next unless RAILS.key?(kind)
  terminals = {}
  %w[S G D].each do |terminal|
    terminals[terminal] = device.net_for_terminal(device.device_class.terminal_id(terminal))
  end
  by = terminals.map { |terminal, net| [terminal, (net_names(net) & BIAS_NETS).first] }.select { |_, net| net }
  next if by.empty?
  gate_net = (net_names(terminals["G"]) & BIAS_NETS).first
  ends = %w[S D].map { |terminal| (net_names(terminals[terminal]) & BIAS_NETS).first }.compact
  found << { device: device, kind: kind, by: by, signature: signature(kind, gate_net, ends),
             centre: device.trans.disp }
end

# SCHEMATIC NAMES

unmatched = expected.dup
found.sort_by! { |entry| [entry[:kind] == "PMOS" ? 0 : 1, entry[:centre].x, entry[:centre].y] }
found.each do |entry|
  index = unmatched.index { |part| part[:signature] == entry[:signature] }
  entry[:name] = index ? unmatched.delete_at(index)[:name] : "?"
end

# RINGS

# Each merged tap polygon with a hole is a candidate ring. The ring width is the
# widest frame around the hole that the tap covers, so a tap strip merged with a
# ring does not count towards it.
ring_regions = {
  "n+" => ntap.data.merged,
  "p+" => ptap.data.merged
}
ring_layers = { "n+" => ntap.data, "p+" => ptap.data }
any_type = {
  "n+" => tap.and(nsdm).data.merged,
  "p+" => tap.and(psdm).data.merged
}
diffusion = diff.data.merged
search_limit = (5.0 / dbu).round

def holes_of(polygon)
  (0...polygon.holes).map do |index|
    RBA::Polygon.new(polygon.each_point_hole(index).to_a)
  end
end

def inside_point(polygon)
  piece = polygon.decompose_convex.first
  RBA::Point.new((piece.bbox.left + piece.bbox.right) / 2, (piece.bbox.bottom + piece.bbox.top) / 2)
end

# Of the four rays from a point to the left, right, bottom and top, how many meet the polygon
def sides_around(polygon, point)
  box = polygon.bbox
  return 0 unless box.contains?(point)
  region = RBA::Region.new(polygon)
  rays = [
    RBA::Box.new(box.left, point.y, point.x, point.y + 1),
    RBA::Box.new(point.x, point.y, box.right, point.y + 1),
    RBA::Box.new(point.x, box.bottom, point.x + 1, point.y),
    RBA::Box.new(point.x, point.y, point.x + 1, box.top)
  ]
  rays.count { |ray| !(region & RBA::Region.new(ray)).is_empty? }
end

def frame_width(tap_region, hole_region, limit)
  covered = lambda do |width|
    ((hole_region.sized(width) - hole_region) - tap_region).is_empty?
  end
  low = 0
  high = limit
  return high if covered.call(high)
  while high - low > 1
    middle = (low + high) / 2
    covered.call(middle) ? low = middle : high = middle
  end
  low
end

# The rings that hold a device's diffusion, innermost first
def rings_holding(tap_region, device_diffusion)
  rings = []
  tap_region.each do |polygon|
    holes_of(polygon).each do |hole|
      hole_region = RBA::Region.new(hole)
      next unless (device_diffusion - hole_region).is_empty?
      rings << { polygon: polygon, hole: hole_region, area: hole.area }
    end
  end
  rings.sort_by { |ring| ring[:area] }
end

misses = 0
report = []
found.each do |entry|
  kind = entry[:kind]
  type = TAP_TYPES[kind]
  rail = RAILS[kind]
  centre = entry[:centre]
  point = RBA::Point.new((centre.x / dbu).round, (centre.y / dbu).round)
  probe = RBA::Region.new(RBA::Box.new(point, point).enlarged(1, 1))
  device_diffusion = diffusion.interacting(probe)
  by_text = entry[:by].map { |terminal, net| "#{net} (#{terminal})" }.join(", ")
  head = format("%-4s %s at (%.3f, %.3f) W %.2f L %.2f by %s:", entry[:name], kind, centre.x, centre.y,
                entry[:device].parameter("W"), entry[:device].parameter("L"), by_text)

  best = nil
  rings_holding(ring_regions[type], device_diffusion).each do |ring|
    ring_region = RBA::Region.new(ring[:polygon])
    width = frame_width(ring_region, ring[:hole], search_limit) * dbu
    net = l2n.probe_net(ring_layers[type], inside_point(ring[:polygon]))
    tied = net_names(net).include?(rail)
    candidate = { width: width, tied: tied, net: net }
    if tied && width >= RING_WIDTH - dbu / 2
      best = candidate
      break
    end
    best ||= candidate
  end

  if best && best[:tied] && best[:width] >= RING_WIDTH - dbu / 2
    verdict = format("%s ring to %s, width %.3f um", type, rail, best[:width])
  elsif best && !best[:tied]
    verdict = format("%s ring of width %.3f um is not tied to %s (net %s), MISS", type, best[:width], rail, net_text(best[:net]))
  elsif best
    verdict = format("%s ring to %s, width %.3f um, under %.3f um, MISS", type, rail, best[:width], RING_WIDTH)
  else
    other = type == "n+" ? "p+" : "n+"
    if !rings_holding(any_type[other], device_diffusion).empty?
      verdict = "no #{type} ring, a #{other} ring holds it, MISS"
    elsif any_type[type].each.any? { |polygon| sides_around(polygon, point) >= 3 }
      verdict = "no closed #{type} ring, the #{type} tap around it is open, MISS"
    else
      verdict = "no #{type} ring, MISS"
    end
  end
  misses += 1 if verdict.end_with?("MISS")
  report << "#{head} #{verdict}"
end

# VERDICT

report.each { |line| puts line }

def kinds(list)
  %w[PMOS NMOS].map { |kind| "#{list.count { |item| item == kind }} #{kind}" }.join(", ")
end

found_kinds = kinds(found.map { |entry| entry[:kind] })
expected_kinds = kinds(expected.map { |part| part[:signature][0] })
if found.size != expected.size
  problems << "found #{found.size} bias transistors (#{found_kinds}), the schematic has #{expected.size} (#{expected_kinds})"
end
found.select { |entry| entry[:name] == "?" }.each do |entry|
  problems << format("the %s at (%.3f, %.3f) matches no bias transistor of the schematic", entry[:kind], entry[:centre].x, entry[:centre].y)
end
unmatched.each do |part|
  kind, gate_net, ends = part[:signature]
  problems << "no transistor of the layout matches #{part[:name]} (#{kind}, gate #{gate_net}, source and drain #{ends.empty? ? '-' : ends.join(' ')})"
end
problems << "#{misses} of #{found.size} bias transistors have no good ring" if misses > 0

if problems.empty?
  puts format("guard_ring: PASS, %d of %d bias transistors (%s) in tied rings of %.2f um or wider",
              found.size, expected.size, found_kinds, RING_WIDTH)
  $stdout.flush
else
  fail_now(problems.first) if problems.size == 1
  problems.each { |problem| puts "guard_ring: #{problem}" }
  fail_now("#{problems.size} problems")
end
