# ----------------------------------------------------------------------
# wide_space.drc  space beside wide metal, rules M1.e to Mn.f
# ----------------------------------------------------------------------
#
# klayout -b -r tools/wide_space.drc -rd input=GDS [-rd topcell=CELL]
#         [-rd rules=JSON]
#
# The kit's deck checks these rules against the metal's own wide part
# with shielding on, and the edge of the wide part then hides every
# neighbour, so it reports nothing.  Here the check is transparent.

require "json"

def fail_run(message)
  $stderr.puts "wide_space: #{message}"
  exit 2
end

# Inputs
gds_file = $input.to_s
fail_run("no input given (-rd input=GDS)") if gds_file.empty?
fail_run("#{gds_file}: no such file") unless File.file?(gds_file)

pdk_root = ENV["PDK_ROOT"] || "/opt/pdk"
rules_file = $rules.to_s.empty? ?
  File.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json") :
  $rules.to_s
fail_run("#{rules_file}: no such rule file") unless File.file?(rules_file)
begin
  table = JSON.parse(File.read(rules_file))
rescue JSON::ParserError => error
  fail_run("#{rules_file}: cannot read: #{error.message.lines.first.strip}")
end
rules = table.is_a?(Hash) && table["drc_rules"].is_a?(Hash) ? table["drc_rules"] : table

def rule_value(rules, key, file)
  value = rules[key]
  fail_run("#{file}: rule #{key} is missing") if value.nil?
  fail_run("#{file}: rule #{key} is '#{value}', not a number above zero") unless value.is_a?(Numeric) && value > 0
  value.to_f
end

begin
  layout = RBA::Layout.new
  layout.read(gds_file)
rescue StandardError => error
  fail_run("#{gds_file}: cannot read: #{error.message.lines.first.strip}")
end
top_name = $topcell.to_s
if top_name.empty?
  fail_run("#{gds_file}: #{layout.top_cells.size} top cells, name one with -rd topcell=") if layout.top_cells.size != 1
  top_name = layout.top_cells.first.name
end
fail_run("#{gds_file}: no cell #{top_name}") unless layout.has_cell?(top_name)

source(layout, layout.cell(top_name))

# Rules: name, metal, GDS layer and the key prefix in the kit's table
metals = [
  ["M1", "Metal1", 8,  "M1"],
  ["M2", "Metal2", 10, "Mn"],
  ["M3", "Metal3", 30, "Mn"],
  ["M4", "Metal4", 50, "Mn"],
  ["M5", "Metal5", 67, "Mn"]
]
checks = []
metals.each do |name, long_name, number, prefix|
  %w[e f].each do |letter|
    key = "#{prefix}_#{letter}"
    checks << {
      rule: "#{name}.#{letter}", metal: long_name, layer: [number, 0],
      space: rule_value(rules, key, rules_file),
      width: rule_value(rules, "#{key}_w", rules_file),
      run: rule_value(rules, "#{key}_cr", rules_file)
    }
  end
end

# Checks
total = 0
checks.each do |check|
  metal = input(*check[:layer])
  half = check[:width] / 2.0
  wide = metal.sized(-half.um).sized(half.um)
  found = metal.sep(wide, check[:space].um, projection_limits((check[:run] + 0.001).um, nil), transparent)
  # Two wide lines give each pair once from either side.
  markers = found.data.each.map { |pair| pair.bbox }.uniq.map(&:center).sort_by { |point| [point.x, point.y] }
  total += markers.size
  places = markers.first(3).map { |point| format("(%.3f, %.3f)", point.x * layout.dbu, point.y * layout.dbu) }
  more = markers.size > 3 ? " and #{markers.size - 3} more" : ""
  status = markers.empty? ? "pass" : "FAIL #{markers.size} at #{places.join(', ')}#{more}"
  puts format("wide_space %s %s: %s (space %.2f um beside %s wider than %.2f um over a run of more than %.1f um)",
              top_name, check[:rule], status, check[:space], check[:metal], check[:width], check[:run])
end

puts total.zero? ? "wide_space #{top_name}: pass" : "wide_space #{top_name}: FAIL, #{total} violations"
exit(total.zero? ? 0 : 1)
