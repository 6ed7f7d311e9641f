# Kotile drawing library
#
# Draws Kotile row cells in gate-matrix style on the IHP SG13G2 layers.
# A cell is a row of columns on the site grid; each column holds a
# diffusion contact, a gate or a pin. Positions come from build/template.json,
# which kotile/template.py measures from the kit.
#
# Vertical plan of a cell, bottom to top:
#   VSS rail       Metal1, centred on y = 0
#   NMOS Activ     from the substrate-tie pSD top plus pSD.j
#   gate pads      on the chain track, one row of poly contacts
#   PMOS Activ     up to the row pSD top less pSD.i
#   VDD rail       Metal1, centred on y = height
#
# Routing: Metal1 holds rails, diffusion stubs, straps and gate pads; Metal2
# runs vertically in columns and on three horizontal tracks over the
# diffusion; Metal3 holds the slice bus and four local tracks, and keeps
# clear of a via stack on either rail.

require "json"
require "fileutils"

module Kotile
  ROOT = File.expand_path("..", __dir__)

  # Take the template and the output folder from the environment when given,
  # so that tests can draw against a damaged template copy
  TEMPLATE = ENV["KOTILE_TEMPLATE"] || File.join(ROOT, "build", "template.json")
  GDS_DIR = ENV["KOTILE_GDS_DIR"] || File.join(ROOT, "build", "gds")

  # Kit layers that the library draws on
  LAYERS = %w[
    prBoundary NWell pSD Activ GatPoly Cont
    Metal1 Metal1.pin Metal1.text Via1
    Metal2 Metal2.pin Metal2.text Via2
    Metal3 Metal3.pin Metal3.text
  ].freeze

  # Template values
  class Template
    attr_reader :data

    def initialize(path = TEMPLATE, data: nil)
      if data
        @data = data
      else
        raise "kotile.rb: template #{path} is missing; run make template" unless File.exist?(path)
        @data = JSON.parse(File.read(path))
      end
    end

    # Nested value by path, such as value("site", "width")
    def value(*path)
      found = path.inject(@data) do |node, key|
        node.is_a?(Hash) && node.key?(key) ? node[key] : raise("kotile.rb: template has no #{path.join('.')}")
      end
      found
    end

    def number(*path)
      found = value(*path)
      raise "kotile.rb: template's #{path.join('.')} is not a number" unless found.is_a?(Numeric)
      found.to_f
    end

    def numbers(*path)
      found = value(*path)
      raise "kotile.rb: template's #{path.join('.')} is not a list of numbers" unless found.is_a?(Array) && !found.empty? && found.all? { |item| item.is_a?(Numeric) }
      found.map(&:to_f)
    end

    def pair(*path)
      found = value(*path)
      raise "kotile.rb: template's #{path.join('.')} is not a pair of numbers" unless found.is_a?(Array) && found.size == 2 && found.all? { |item| item.is_a?(Numeric) }
      found.map(&:to_f)
    end

    def rule(name)
      number("rules", name)
    end

    def layer(name)
      pair("layers", name).map(&:to_i)
    end
  end

  # Drawing grid of the kit, in um
  GRID = 0.005

  # Drawing style derived from the template
  class Style
    VIA = 0.19
    CONTACT = 0.16
    VIA_END = 0.05
    WIRE2 = 0.20
    WIRE3 = 0.20
    PAD1_WIDTH = 0.26
    PAD1_HEIGHT = 0.36
    STUB_WIDTH = 0.21
    MIN_METAL2_LENGTH = 0.72

    attr_reader :template, :site, :height, :nmos_low, :nmos_high, :pmos_low, :pmos_high,
                :poly_low, :poly_high, :pad_y, :gate_length, :nmos_contacts, :pmos_contacts,
                :metal2_tracks, :metal2_nmos_tracks, :metal3_tracks, :bus, :chain_y, :chain_width, :return_y, :nmos_via, :pmos_via

    def initialize(template, nmos_width: 0.74, pmos_width: 1.20)
      @template = template
      @site = template.number("site", "width")
      @height = template.number("site", "height")
      # Place NMOS clear of the neighbours' substrate-tie pSD (pSD.j)
      @nmos_low = round(template.pair("tie", "vss_psd")[1] + template.rule("pSD_j"))
      @nmos_high = round(@nmos_low + nmos_width)
      # Place PMOS inside the row pSD by the PFET gate enclosure (pSD.i)
      @pmos_high = round(template.number("psd", "y_high") - template.rule("pSD_i"))
      @pmos_low = round(@pmos_high - pmos_width)
      check(@pmos_low - template.number("nwell", "y_low") >= template.rule("NW_c"), "PMOS Activ too close to the NWell edge (NW.c)")
      check(template.number("nwell", "y_low") - @nmos_high >= template.rule("NW_d"), "NMOS Activ too close to the NWell edge (NW.d)")
      @gate_length = template.rule("Gat_a")
      @poly_low = round(@nmos_low - template.rule("Gat_c"))
      @poly_high = round(@pmos_high + template.rule("Gat_c"))
      @chain_y = template.number("chain", "y")
      @chain_width = template.number("chain", "width")
      @return_y = template.number("chain_return", "y")
      @pad_y = @chain_y
      check(@pad_y - CONTACT / 2 - @nmos_high >= template.rule("Cnt_e"), "gate pad too close to NMOS Activ (Cnt.e)")
      check(@pmos_low - (@pad_y + CONTACT / 2) >= template.rule("Cnt_e"), "gate pad too close to PMOS Activ (Cnt.e)")
      @nmos_contacts = contacts(@nmos_low, @nmos_high)
      @pmos_contacts = contacts(@pmos_low, @pmos_high)
      # Metal2 tracks over the diffusion and Metal3 local tracks
      @metal2_tracks = { n: 0.63, p1: 2.80, p2: 3.22 }
      @metal2_nmos_tracks = [0.63, 1.05]
      @metal3_tracks = template.numbers("local_tracks", "y")
      # Via1 landing on a stub for a drop to a local track
      @nmos_via = 1.05
      @pmos_via = 2.31
      @bus = %w[CLK SHIFT LOAD RESET_B].to_h { |signal| [signal, template.number("bus", "y", signal)] }
    end

    def round(value)
      (value / GRID).round * GRID
    end

    # A bus stripe next to a rail
    def outer_bus?(signal)
      y_bus = @bus.fetch(signal)
      y_bus == @bus.values.min || y_bus == @bus.values.max
    end

    def check(condition, message)
      raise "kotile.rb: #{message}" unless condition
    end

    # Contact centres that fit a strip with Cnt.c enclosure and Cnt.b space
    def contacts(low, high)
      enclosure = @template.rule("Cnt_c")
      space = @template.rule("Cnt_b")
      pitch = CONTACT + space
      count = ((high - low - 2 * enclosure + space) / pitch).floor
      check(count >= 1, "strip #{low}..#{high} holds no contact")
      span = count * CONTACT + (count - 1) * space
      first = low + (high - low - span) / 2 + CONTACT / 2
      (0...count).map { |index| round(first + index * pitch) }
    end
  end

  # One drawn cell
  class Cell
    attr_reader :name, :columns, :width, :style, :layout, :cell

    def initialize(name, columns, template: Template.new, **style_options)
      @name = name
      @template = template
      @style = Style.new(template, **style_options)
      @columns = columns
      @width = columns * @style.site
      @layout = RBA::Layout.new
      @layout.dbu = template.number("dbu")
      @cell = @layout.create_cell(name)
      # Resolve every layer now, so a template without one stops at once
      @layers = LAYERS.to_h { |name| [name, @layout.layer(RBA::LayerInfo.new(*template.layer(name)))] }
      @column_x = {}
      @pins = []
    end

    # Column geometry

    def x(column)
      @column_x.fetch(column) { @style.site / 2 + column * @style.site }
    end

    # Move a column off the grid, such as an edge contact kept clear of the side
    def nudge(column, shift)
      @column_x[column] = x(column) + shift
    end

    # Shapes

    def layer(name)
      @layers.fetch(name) { raise "kotile.rb: #{name} is not a layer of the library" }
    end

    def box(name, left, bottom, right, top)
      dbu = @layout.dbu
      left, right = [left, right].minmax
      bottom, top = [bottom, top].minmax
      @cell.shapes(layer(name)).insert(RBA::Box.new((left / dbu).round, (bottom / dbu).round, (right / dbu).round, (top / dbu).round))
    end

    def centred(name, x_centre, y_centre, width, height)
      box(name, x_centre - width / 2, y_centre - height / 2, x_centre + width / 2, y_centre + height / 2)
    end

    def label(name, text, x_centre, y_centre)
      dbu = @layout.dbu
      @cell.shapes(layer(name)).insert(RBA::Text.new(text, RBA::Trans.new((x_centre / dbu).round, (y_centre / dbu).round)))
    end

    # Frame: boundary, wells, implant and rails
    def frame
      box("prBoundary", 0, 0, @width, @style.height)
      over = @template.number("nwell", "side_overhang")
      box("NWell", -over, @template.number("nwell", "y_low"), @width + over, @template.number("nwell", "y_high"))
      over = @template.number("psd", "side_overhang")
      box("pSD", -over, @template.number("psd", "y_low"), @width + over, @template.number("psd", "y_high"))
      # Carry the substrate-tie pSD under VSS so a neighbour's tie strip keeps pSD.k
      low, high = @template.pair("tie", "vss_psd")
      box("pSD", -over, low, @width + over, high)
      half = @template.number("rail", "width") / 2
      pin("VSS", "Metal1", 0, -half, @width, half)
      pin("VDD", "Metal1", 0, @style.height - half, @width, @style.height + half)
    end

    # Substrate and NWell ties under both rails
    def ties
      low, high = @template.pair("tie", "vss_activ")
      box("Activ", 0, low, @width, high)
      psd_low, psd_high = @template.pair("tie", "vss_psd")
      over = @template.number("psd", "side_overhang")
      box("pSD", -over, psd_low, @width + over, psd_high)
      vdd_low, vdd_high = @template.pair("tie", "vdd_activ")
      box("Activ", 0, vdd_low, @width, vdd_high)
      (0...@columns).each do |column|
        centred("Cont", x(column), (low + high) / 2, Style::CONTACT, Style::CONTACT)
        centred("Cont", x(column), (vdd_low + vdd_high) / 2, Style::CONTACT, Style::CONTACT)
      end
    end

    # Diffusion strip from one contact column to another, on :n or :p
    def strip(side, first, last)
      enclosure = @template.rule("Cnt_c") + Style::CONTACT / 2
      low, high = side == :n ? [@style.nmos_low, @style.nmos_high] : [@style.pmos_low, @style.pmos_high]
      box("Activ", x(first) - enclosure, low, x(last) + enclosure, high)
    end

    # Gate column with its pad at the pad row
    def gate(column)
      x_centre = x(column)
      box("GatPoly", x_centre - @style.gate_length / 2, @style.poly_low, x_centre + @style.gate_length / 2, @style.poly_high)
      pad = Style::CONTACT + 2 * @template.rule("Cnt_d")
      centred("GatPoly", x_centre, @style.pad_y, pad, pad)
      centred("Cont", x_centre, @style.pad_y, Style::CONTACT, Style::CONTACT)
      centred("Metal1", x_centre, @style.pad_y, Style::PAD1_WIDTH, Style::PAD1_HEIGHT)
    end

    # Diffusion contacts of one side; to: :rail joins them to the side's rail.
    # vias lists y values where a Via1 will land, so the stub reaches them.
    def contact(column, side, to: nil, vias: [])
      x_centre = x(column)
      contacts = side == :n ? @style.nmos_contacts : @style.pmos_contacts
      contacts.each { |y| centred("Cont", x_centre, y, Style::CONTACT, Style::CONTACT) }
      low = contacts.first - Style::CONTACT / 2 - Style::VIA_END
      high = contacts.last + Style::CONTACT / 2 + Style::VIA_END
      vias.each do |y|
        low = [low, y - Style::VIA / 2 - Style::VIA_END].min
        high = [high, y + Style::VIA / 2 + Style::VIA_END].max
      end
      if to == :rail
        if side == :n
          box("Metal1", x_centre - Style::CONTACT / 2, 0, x_centre + Style::CONTACT / 2, high)
        else
          box("Metal1", x_centre - Style::CONTACT / 2, low, x_centre + Style::CONTACT / 2, @style.height)
        end
      else
        box("Metal1", x_centre - Style::STUB_WIDTH / 2, low, x_centre + Style::STUB_WIDTH / 2, high)
      end
    end

    # Metal1 strap joining the NMOS and PMOS contacts of a column
    def strap(column, width: Style::STUB_WIDTH)
      x_centre = x(column)
      low = @style.nmos_contacts.first - Style::CONTACT / 2 - Style::VIA_END
      high = @style.pmos_contacts.last + Style::CONTACT / 2 + Style::VIA_END
      box("Metal1", x_centre - width / 2, low, x_centre + width / 2, high)
    end

    # Vias and wires

    # Via1 with its landings; metal2: :horizontal turns the Metal2 endcap
    def via1(x_centre, y_centre, metal2: :vertical)
      centred("Via1", x_centre, y_centre, Style::VIA, Style::VIA)
      centred("Metal1", x_centre, y_centre, Style::VIA + 0.02, Style::VIA + 2 * Style::VIA_END)
      if metal2 == :horizontal
        centred("Metal2", x_centre, y_centre, Style::VIA + 2 * Style::VIA_END, Style::WIRE2)
      else
        centred("Metal2", x_centre, y_centre, Style::WIRE2, Style::VIA + 2 * Style::VIA_END)
      end
    end

    def via2(x_centre, y_centre)
      centred("Via2", x_centre, y_centre, Style::VIA, Style::VIA)
      centred("Metal2", x_centre, y_centre, Style::WIRE2, Style::VIA + 2 * Style::VIA_END)
      centred("Metal3", x_centre, y_centre, Style::VIA + 2 * Style::VIA_END, Style::WIRE3)
    end

    # Extent of a vertical Metal2 between two via centres, long enough for M2.d
    def metal2_extent(y_start, y_end)
      low, high = [y_start, y_end].minmax
      low -= Style::VIA / 2 + Style::VIA_END
      high += Style::VIA / 2 + Style::VIA_END
      if high - low < Style::MIN_METAL2_LENGTH
        middle = (low + high) / 2
        # Round outward, since the middle of two track values may fall between grid steps
        low = ((middle - Style::MIN_METAL2_LENGTH / 2) / GRID + 1e-6).floor * GRID
        high = ((middle + Style::MIN_METAL2_LENGTH / 2) / GRID - 1e-6).ceil * GRID
      end
      [low, high]
    end

    # Vertical Metal2 in a column between two y values
    def metal2_vertical(x_centre, y_start, y_end)
      low, high = metal2_extent(y_start, y_end)
      box("Metal2", x_centre - Style::WIRE2 / 2, low, x_centre + Style::WIRE2 / 2, high)
    end

    # Horizontal wire between x values on Metal2 or Metal3
    def horizontal(name, y_centre, x_start, x_end)
      low, high = [x_start, x_end].minmax
      reach = Style::VIA / 2 + Style::VIA_END
      box(name, low - reach, y_centre - 0.1, high + reach, y_centre + 0.1)
    end

    # Drop from a terminal at (x_centre, y_from) on Metal1 to a Metal3 track
    def drop(x_centre, y_from, track)
      via1(x_centre, y_from)
      metal2_vertical(x_centre, y_from, track)
      via2(x_centre, track)
    end

    # Metal3 local net: terminals are [x, y on Metal1]
    def net3(track, terminals)
      raise "kotile.rb: #{@name}: #{track} is no local Metal3 track" unless @style.metal3_tracks.include?(track)
      terminals.each { |x_centre, y| drop(x_centre, y, track) }
      x_values = terminals.map(&:first)
      horizontal("Metal3", track, x_values.min, x_values.max)
    end

    # Metal2 net on a horizontal track over the diffusion, by name or y
    def net2(track, x_values)
      y_centre = track.is_a?(Symbol) ? @style.metal2_tracks.fetch(track) : track
      raise "kotile.rb: #{@name}: #{track} is no Metal2 track" unless @style.metal2_tracks.value?(y_centre) || @style.metal2_nmos_tracks.include?(y_centre)
      x_values.each { |x_centre| via1(x_centre, y_centre, metal2: :horizontal) }
      horizontal("Metal2", y_centre, x_values.min, x_values.max)
    end

    # Metal3 net that leaves at a cell edge as a pin, for a neighbour to meet
    def edge3(text, track, side, terminals)
      raise "kotile.rb: #{@name}: #{track} is no local Metal3 track" unless @style.metal3_tracks.include?(track)
      terminals.each { |x_centre, y| drop(x_centre, y, track) }
      x_values = terminals.map(&:first)
      reach = Style::VIA / 2 + Style::VIA_END
      if side == :left
        pin(text, "Metal3", 0, track - 0.1, x_values.max + reach, track + 0.1)
      else
        pin(text, "Metal3", x_values.min - reach, track - 0.1, @width, track + 0.1)
      end
    end

    # Slice bus: every stripe full width; listed ones are pins
    def bus(pins: [])
      half = @template.number("bus", "width") / 2
      @style.bus.each do |signal, y_centre|
        if pins.include?(signal)
          pin(signal, "Metal3", 0, y_centre - half, @width, y_centre + half)
        else
          box("Metal3", 0, y_centre - half, @width, y_centre + half)
        end
      end
    end

    # Drop from a bus stripe to a gate pad. A stripe next to a rail turns its
    # Via2's Metal2 endcaps along the stripe and ends the drop at the via, so
    # that a via stack on the rail keeps M2.b; shift moves that via along x,
    # clear of a neighbour's Metal2.
    def bus_drop(signal, column, shift: 0.0)
      x_centre = x(column)
      y_bus = @style.bus.fetch(signal)
      via1(x_centre, @style.pad_y)
      unless @style.outer_bus?(signal)
        metal2_vertical(x_centre, @style.pad_y, y_bus)
        via2(x_centre, y_bus)
        return
      end
      reach = Style::VIA / 2 + Style::VIA_END
      toward = y_bus < @style.pad_y ? -1 : 1
      box("Metal2", x_centre - Style::WIRE2 / 2, @style.pad_y - toward * reach, x_centre + Style::WIRE2 / 2, y_bus + toward * Style::WIRE2 / 2)
      centred("Via2", x_centre + shift, y_bus, Style::VIA, Style::VIA)
      centred("Metal2", x_centre + shift, y_bus, Style::VIA + 2 * Style::VIA_END, Style::WIRE2)
      centred("Metal3", x_centre + shift, y_bus, Style::VIA + 2 * Style::VIA_END, Style::WIRE3)
    end

    # Chain pin on Metal1 at the left or right edge, reaching x_inner. When
    # the pin's column drops to a Metal3 track, its Metal2 is part of the pin
    # too, since a router cannot land a via on the Metal1 under it.
    def chain_pin(text, side, x_inner, drop: nil)
      half = @style.chain_width / 2
      y = @style.chain_y
      if side == :left
        pin(text, "Metal1", 0, y - half, x_inner, y + half)
      else
        pin(text, "Metal1", x_inner, y - half, @width, y + half)
      end
      return unless drop
      x_centre, track = drop
      low, high = metal2_extent(y, track)
      pin(text, "Metal2", x_centre - Style::WIRE2 / 2, low, x_centre + Style::WIRE2 / 2, high)
    end

    # Split gates and Metal3 tracks of the routing cells

    # Pad centres of a split gate: the NMOS part's just above NMOS Activ, the
    # PMOS part's just below PMOS Activ, each Cnt.e clear of its Activ
    def split_pads
      clear = @template.rule("Cnt_e") + Style::CONTACT / 2
      low, high = @style.round(@style.nmos_high + clear), @style.round(@style.pmos_low - clear)
      pad = Style::CONTACT + 2 * @template.rule("Cnt_d")
      @style.check(high - low - pad >= @template.rule("Gat_b"), "split gate pads #{low} and #{high} break Gat.b; narrow the devices")
      [low, high]
    end

    # Gate column whose NMOS and PMOS parts take different signals
    def split_gate(column)
      x_centre = x(column)
      low, high = split_pads
      pad = Style::CONTACT + 2 * @template.rule("Cnt_d")
      box("GatPoly", x_centre - @style.gate_length / 2, @style.poly_low, x_centre + @style.gate_length / 2, low)
      box("GatPoly", x_centre - @style.gate_length / 2, high, x_centre + @style.gate_length / 2, @style.poly_high)
      [low, high].each do |y|
        centred("GatPoly", x_centre, y, pad, pad)
        centred("Cont", x_centre, y, Style::CONTACT, Style::CONTACT)
        centred("Metal1", x_centre, y, Style::PAD1_WIDTH, Style::PAD1_HEIGHT)
      end
    end

    # Poly bar at the pad row joining gate columns across contact columns
    def poly_bar(first, last)
      box("GatPoly", x(first), @style.pad_y - @style.gate_length / 2, x(last), @style.pad_y + @style.gate_length / 2)
    end

    # Every Metal3 track of a cell without the slice bus, bottom to top
    def tracks
      (@style.bus.values + @style.metal3_tracks).sort
    end

    # Via2 onto a Metal3 track; on a track next to a rail its Metal2 endcaps
    # turn along the track, so that a via stack on the rail keeps M2.b
    def track_via(x_centre, track)
      centred("Via2", x_centre, track, Style::VIA, Style::VIA)
      centred("Metal3", x_centre, track, Style::VIA + 2 * Style::VIA_END, Style::WIRE3)
      if track == tracks.first || track == tracks.last
        centred("Metal2", x_centre, track, Style::VIA + 2 * Style::VIA_END, Style::WIRE2)
      else
        centred("Metal2", x_centre, track, Style::WIRE2, Style::VIA + 2 * Style::VIA_END)
      end
    end

    # Metal2 from y_from to a track, at least M2.d long. It grows away from
    # y_away where given, so that the two parts of a split column keep apart,
    # and never past a track next to a rail.
    def metal2_reach(x_centre, y_from, track, away: nil)
      reach = Style::VIA / 2 + Style::VIA_END
      past = track == tracks.first || track == tracks.last ? Style::WIRE2 / 2 : reach
      low, high = track < y_from ? [track - past, y_from + reach] : [y_from - reach, track + past]
      if high - low < Style::MIN_METAL2_LENGTH
        if away ? away > y_from : track < y_from
          low = @style.round(high - Style::MIN_METAL2_LENGTH)
        else
          high = @style.round(low + Style::MIN_METAL2_LENGTH)
        end
      end
      box("Metal2", x_centre - Style::WIRE2 / 2, low, x_centre + Style::WIRE2 / 2, high)
      [low, high]
    end

    # Drop from Metal1 at (x_centre, y_from) to one or more tracks
    def track_drop(x_centre, y_from, targets, away: nil)
      via1(x_centre, y_from)
      Array(targets).map do |track|
        raise "kotile.rb: #{@name}: #{track} is no Metal3 track" unless tracks.include?(track)
        track_via(x_centre, track)
        metal2_reach(x_centre, y_from, track, away: away)
      end
    end

    # Drop both parts of a split gate, the NMOS part's to a track below
    def split_drop(column, nmos_track, pmos_track)
      low, high = split_pads
      track_drop(x(column), low, nmos_track, away: high)
      track_drop(x(column), high, pmos_track, away: low)
    end

    # Metal2 jump between two tracks in a free column
    def track_jump(column, first, second)
      x_centre = x(column)
      [first, second].each { |track| track_via(x_centre, track) }
      metal2_reach(x_centre, first, second)
    end

    # Metal3 wire along a track between two x values
    def track_wire(track, x_start, x_end)
      horizontal("Metal3", track, x_start, x_end)
    end

    # Pins: drawn metal, pin shape and label
    def pin(text, metal, left, bottom, right, top)
      box(metal, left, bottom, right, top)
      box("#{metal}.pin", left, bottom, right, top)
      label("#{metal}.text", text, (left + right) / 2, (bottom + top) / 2)
      @pins << text
    end

    # Gate pad as a pin
    def pad_pin(text, column)
      x_centre = x(column)
      y = @style.pad_y
      pin(text, "Metal1", x_centre - Style::PAD1_WIDTH / 2, y - Style::PAD1_HEIGHT / 2, x_centre + Style::PAD1_WIDTH / 2, y + Style::PAD1_HEIGHT / 2)
    end

    # Place drawn cells side by side from the left edge, flattened into this
    # one; their boundaries, pin shapes and labels are dropped, so only this
    # cell's own pins stay
    def butt(names, gds_dir: GDS_DIR)
      dbu = @layout.dbu
      offset = 0.0
      names.each do |name|
        path = File.join(gds_dir, "#{name}.gds")
        raise "kotile.rb: #{@name}: #{path} is missing; draw #{name} first" unless File.exist?(path)
        @layout.read(path)
        part = @layout.cell(name)
        @cell.insert(RBA::CellInstArray.new(part.cell_index, RBA::Trans.new((offset / dbu).round, 0)))
        offset += part.bbox_per_layer(layer("prBoundary")).width * dbu
      end
      raise "kotile.rb: #{@name}: parts are #{offset.round(3)} um wide, not #{@width.round(3)}" unless (offset - @width).abs < 1e-6
      @cell.flatten(true)
      %w[prBoundary Metal1.pin Metal1.text Metal2.pin Metal2.text Metal3.pin Metal3.text].each { |name| @cell.shapes(layer(name)).clear }
    end

    # Output

    def write(path = File.join(GDS_DIR, "#{@name}.gds"))
      FileUtils.mkdir_p(File.dirname(path))
      options = RBA::SaveLayoutOptions.new
      options.format = "GDS2"
      options.gds2_write_timestamps = false
      @layout.write(path, options)
      puts "#{@name}: #{format('%.2f', @width)} x #{format('%.2f', @style.height)} um -> #{path.sub(ROOT + '/', '')}"
    end
  end
end
