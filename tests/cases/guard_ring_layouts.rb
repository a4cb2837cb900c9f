raise "no output folder given (-rd output=FOLDER)" unless $output && !$output.empty?

LAYERS = {
  nwell: [64, 20], diff: [65, 20], tap: [65, 44], poly: [66, 20], licon: [66, 44],
  poly_res: [66, 13], li: [67, 20], mcon: [67, 44], met1: [68, 20], via1: [68, 44], met2: [69, 20],
  via2: [69, 44], met3: [70, 20], via3: [70, 44], met4: [71, 20], rpm: [86, 20], capm: [89, 44],
  nsdm: [93, 44], psdm: [94, 20], met1_label: [68, 5], met2_label: [69, 5]
}

TAP = 0.41
CONTACT = 0.17
PITCH = 2.5
N_DIFF_Y = 2.0
P_DIFF_Y = 9.0
N_GATE_Y = 4.55 # NBIAS bus and NMOS gate contacts
P_GATE_Y = 8.45 # PBIAS bus and PMOS gate contacts
NMOS_HOLE = [1.5, 1.2, 11.7, 5.2] # inside the p+ ring
PMOS_HOLE = [1.5, 7.8, 11.7, 12.2] # inside the n+ ring
VSS_Y = NMOS_HOLE[1] - TAP / 2 # m1 of the p+ ring's bottom side
VDD_Y = PMOS_HOLE[3] + TAP / 2 # m1 of the n+ ring's top side

class Drawing
  def initialize(name)
    @layout = RBA::Layout.new
    @layout.dbu = 0.001
    @cell = @layout.create_cell("ring_combined")
    @name = name
  end

  def layer(key)
    @layout.layer(*LAYERS.fetch(key))
  end

  def rect(key, x0, y0, x1, y1)
    @cell.shapes(layer(key)).insert(RBA::DBox.new([x0, x1].min, [y0, y1].min, [x0, x1].max, [y0, y1].max))
  end

  def square(key, x, y, size)
    rect(key, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
  end

  def label(key, text, x, y)
    @cell.shapes(layer(key)).insert(RBA::DText.new(text, RBA::DTrans.new(x, y)))
  end

  def contact(x, y)
    square(:licon, x, y, CONTACT)
    square(:li, x, y, 0.33)
    square(:mcon, x, y, CONTACT)
    square(:met1, x, y, 0.32)
  end

  def via(x, y)
    square(:met1, x, y, 0.32)
    square(:via1, x, y, 0.15)
    square(:met2, x, y, 0.32)
  end

  def via2(x, y)
    square(:met2, x, y, 0.4)
    square(:via2, x, y, 0.2)
    square(:met3, x, y, 0.4)
  end

  def write(folder)
    @layout.write(File.join(folder, "#{@name}.gds"))
  end
end

# DEVICES

# A transistor of W 2 and L 0.5 at column x. The source stripe is at x + 0.3,
# the drain at x + 1.4 and the gate contact at x + 0.85 on the gate row.
def transistor(drawing, kind, x)
  y = kind == :pmos ? P_DIFF_Y : N_DIFF_Y
  gate_y = kind == :pmos ? P_GATE_Y : N_GATE_Y
  implant = kind == :pmos ? :psdm : :nsdm
  drawing.rect(:diff, x, y, x + 1.7, y + 2.0)
  drawing.rect(implant, x - 0.125, y - 0.125, x + 1.825, y + 2.125)
  drawing.rect(:poly, x + 0.6, [y - 0.13, gate_y - 0.25].min, x + 1.1, [y + 2.13, gate_y + 0.25].max)
  drawing.contact(x + 0.85, gate_y)
  [x + 0.3, x + 1.4].each do |column|
    (0..4).each { |row| drawing.contact(column, y + 0.3 + row * 0.35) }
    drawing.rect(:li, column - 0.085, y + 0.2, column + 0.085, y + 1.8)
    drawing.rect(:met1, column - 0.13, y + 0.15, column + 0.13, y + 1.85)
  end
end

# Stripe of a source or drain run in m1 to height y
def stripe_to(drawing, column, kind, y)
  from = kind == :pmos ? P_DIFF_Y + 1.0 : N_DIFF_Y + 1.0
  drawing.rect(:met1, column - 0.13, [from, y].min, column + 0.13, [from, y].max)
end

# RINGS

# Tap ring around a hole, with its sides' widths, an optional gap in the top
# side's tap and licons, li and m1 on the middle of each side
def ring(drawing, hole, implant, widths: {}, gap: nil, tap: true, mcons: true)
  x0, y0, x1, y1 = hole
  left = widths.fetch(:left, TAP)
  right = widths.fetch(:right, TAP)
  bottom = widths.fetch(:bottom, TAP)
  top = widths.fetch(:top, TAP)
  sides = [
    [x0 - left, y0 - bottom, x1 + right, y0],
    [x0 - left, y0, x0, y1],
    [x1, y0, x1 + right, y1]
  ]
  if gap
    sides << [x0 - left, y1, gap[0], y1 + top]
    sides << [gap[1], y1, x1 + right, y1 + top]
  else
    sides << [x0 - left, y1, x1 + right, y1 + top]
  end
  if tap
    sides.each do |side|
      drawing.rect(:tap, *side)
      drawing.rect(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    end
  end

  middle = TAP / 2
  lines = [
    [x0 - middle, y0 - middle, x1 + middle, y0 - middle],
    [x0 - middle, y1 + middle, x1 + middle, y1 + middle],
    [x0 - middle, y0 - middle, x0 - middle, y1 + middle],
    [x1 + middle, y0 - middle, x1 + middle, y1 + middle]
  ]
  lines.each do |ax, ay, bx, by|
    drawing.rect(:li, ax - 0.085, ay - 0.085, bx + 0.085, by + 0.085)
    drawing.rect(:met1, ax - 0.115, ay - 0.115, bx + 0.115, by + 0.115)
    count = (((bx - ax) + (by - ay)) / 0.5).floor
    (1...count).each do |step|
      x = ax + (bx - ax) * step / count
      y = ay + (by - ay) * step / count
      next if gap && y > y1 && x > gap[0] - 0.3 && x < gap[1] + 0.3
      drawing.square(:licon, x, y, CONTACT) if tap
      drawing.square(:mcon, x, y, CONTACT) if mcons
    end
  end
end

# CASES

def draw(name, options = {})
  drawing = Drawing.new(name)
  column = ->(index) { 2.0 + PITCH * index }
  mff_x = options[:mff_outside] ? -1.5 : column.call(0)

  drawing.rect(:nwell, [mff_x - 0.6, 0.3].min, 6.9, 17.0, 13.1)
  pmos = { mff: mff_x, mb5: column.call(1), mps: column.call(2), mpx: column.call(3) }
  nmos = { mb6: column.call(1), mns: column.call(2), mnx: column.call(3) }
  nmos[:extra] = column.call(0) if options[:extra_device]
  pmos.each_value { |x| transistor(drawing, :pmos, x) }
  nmos.each_value { |x| transistor(drawing, :nmos, x) }

  ring(drawing, NMOS_HOLE, :psdm, gap: options[:p_ring_gap], tap: !options[:no_p_ring])
  ring(drawing, PMOS_HOLE, options[:n_ring_implant] || :nsdm, widths: options.fetch(:n_ring_widths, {}),
       mcons: !options[:n_ring_untied])

  # PBIAS: MB5 gate and drain, the MPS and MPX gates, the MFF drain, down to the MB6 drain
  drawing.rect(:met2, pmos[:mff] + 1.4 - 0.16, P_GATE_Y - 0.13, pmos[:mpx] + 0.85 + 0.16, P_GATE_Y + 0.13)
  [pmos[:mff], pmos[:mb5]].each do |x|
    stripe_to(drawing, x + 1.4, :pmos, P_GATE_Y)
    drawing.via(x + 1.4, P_GATE_Y)
  end
  [pmos[:mb5], pmos[:mps], pmos[:mpx]].each { |x| drawing.via(x + 0.85, P_GATE_Y) }
  drains_on_pbias = [nmos[:mb6], nmos[:extra]].compact
  drains_on_pbias.each do |x|
    drawing.rect(:met2, x + 1.4 - 0.13, N_DIFF_Y + 1.0, x + 1.4 + 0.13, P_GATE_Y)
    drawing.via(x + 1.4, N_DIFF_Y + 1.0)
  end

  # NBIAS: MNX gate and drain, the MNS gate, up to the MPX drain
  drawing.rect(:met2, nmos[:mns] + 0.85 - 0.16, N_GATE_Y - 0.13, nmos[:mnx] + 1.4 + 0.16, N_GATE_Y + 0.13)
  stripe_to(drawing, nmos[:mnx] + 1.4, :nmos, N_GATE_Y)
  drawing.via(nmos[:mnx] + 1.4, N_GATE_Y)
  [nmos[:mns], nmos[:mnx]].each { |x| drawing.via(x + 0.85, N_GATE_Y) }
  drawing.rect(:met2, pmos[:mpx] + 1.4 - 0.13, N_GATE_Y, pmos[:mpx] + 1.4 + 0.13, P_DIFF_Y + 1.0)
  drawing.via(pmos[:mpx] + 1.4, P_DIFF_Y + 1.0)

  # VCI on the MB6 gate
  drawing.via(nmos[:mb6] + 0.85, N_GATE_Y)

  # Sources to the rails
  [pmos[:mb5], pmos[:mps], pmos[:mpx]].each { |x| stripe_to(drawing, x + 0.3, :pmos, VDD_Y) }
  [nmos[:mns], nmos[:mnx]].each { |x| stripe_to(drawing, x + 0.3, :nmos, VSS_Y) }

  # Stage pair outside the rings, gates joined on N1 and sources on the rails
  stage_x = column.call(5)
  transistor(drawing, :pmos, stage_x)
  transistor(drawing, :nmos, stage_x)
  drawing.rect(:met1, stage_x + 0.85 - 0.13, N_GATE_Y, stage_x + 0.85 + 0.13, P_GATE_Y)
  drawing.rect(:met1, 11.8, VDD_Y - 0.115, stage_x + 0.5, VDD_Y + 0.115)
  drawing.rect(:met1, 11.8, VSS_Y - 0.115, 21.5, VSS_Y + 0.115)
  stripe_to(drawing, stage_x + 0.3, :pmos, VDD_Y)
  stripe_to(drawing, stage_x + 0.3, :nmos, VSS_Y)

  # A poly resistor from VSS to PBIAS and a MIM from VCI to VSS. A rule that took
  # the resistor body or a via3 on the MIM as a wire would find the stage NMOS on
  # a bias net.
  drawing.rect(:poly, 1.8, 6.325, 10.2, 6.675)
  drawing.rect(:poly_res, 2.6, 6.325, 9.4, 6.675)
  drawing.rect(:rpm, 1.6, 6.1, 10.4, 6.9)
  [2.2, 9.8].each { |x| drawing.contact(x, 6.5) }
  drawing.rect(:met1, 2.2 - 0.13, NMOS_HOLE[3] + TAP / 2, 2.2 + 0.13, 6.5)
  drawing.via(9.8, 6.5)
  drawing.rect(:met2, 9.8 - 0.13, 6.5, 9.8 + 0.13, P_GATE_Y)

  drawing.rect(:met3, 17.5, 0.7, 21.5, 5.0)
  drawing.rect(:capm, 18.0, 1.5, 21.0, 4.5)
  [18.75, 19.5, 20.25].product([2.25, 3.0, 3.75]).each { |x, y| drawing.square(:via3, x, y, 0.2) }
  drawing.rect(:met4, 16.5, 1.5, 21.0, 4.5)
  drawing.rect(:met3, 16.5, 2.45, 17.1, 3.05)
  drawing.square(:via3, 16.8, 2.75, 0.2)
  drawing.via2(16.8, 2.75)
  drawing.via2(21.2, VSS_Y)
  drawing.via(21.2, VSS_Y)
  mb6_gate = nmos[:mb6] + 0.85
  drawing.rect(:met2, 16.8 - 0.13, 1.5 - 0.13, 16.8 + 0.13, 2.75)
  drawing.rect(:met2, mb6_gate - 0.13, 1.5 - 0.13, 16.8 + 0.13, 1.5 + 0.13)
  drawing.rect(:met2, mb6_gate - 0.13, 1.5 - 0.13, mb6_gate + 0.13, N_GATE_Y)

  # LABELS
  labels = {
    "PBIAS" => [:met2_label, column.call(2) - 0.6, P_GATE_Y],
    "NBIAS" => [:met2_label, column.call(3) - 0.3, N_GATE_Y],
    "VCI" => [:met2_label, nmos[:mb6] + 0.85, N_GATE_Y],
    "VDD" => [:met1_label, 6.0, VDD_Y],
    "VSS" => [:met1_label, 6.0, VSS_Y],
    "N1" => [:met1_label, stage_x + 0.85, 6.5]
  }
  labels.delete(options[:drop_label]) if options[:drop_label]
  labels.each { |text, (key, x, y)| drawing.label(key, text, x, y) }

  drawing.write($output)
end

# One grid step under the ring width on the n+ ring's left side, and a gap in
# the p+ ring's top side much wider than the tap spacing
draw("at_width")
draw("under_width", n_ring_widths: { left: TAP - 0.005 })
draw("gap", p_ring_gap: [6.0, 7.0])
draw("no_ring", no_p_ring: true)
draw("wrong_tap", n_ring_implant: :psdm)
draw("mff_outside", mff_outside: true)
draw("missing_label", drop_label: "NBIAS")
draw("untied", n_ring_untied: true)
draw("extra_device", extra_device: true)

# A GDS cut off half way
whole = File.binread(File.join($output, "at_width.gds"))
File.binwrite(File.join($output, "garbled.gds"), whole[0, whole.size / 2])
