# Guard rings: every transistor of a SKY130 cell lies in the hole of a closed tap ring of its own type.
#
#   klayout -b -r rules/guard_rings.drc -rd input=GDS -rd top=CELL -rd report=FILE
#
# A pfet (gate in n-well) needs an n-tap ring (tap under nsdm, in n-well) and
# an nfet (gate outside n-well) a p-tap ring (tap under psdm, outside n-well).
# Dummies are transistors too. A ring with any gap has no hole, so nothing
# counts as inside it. The last line printed is "N of T transistors unringed".

[["input", $input], ["top", $top], ["report", $report]].each do |name, value|
  (value && !value.empty?) or raise("guard_rings.drc: -rd #{name}=... is missing")
end
File.file?($input) && File.readable?($input) or raise("guard_rings.drc: cannot read #{$input}")

source($input, $top)
report("Guard rings of #{$top}", $report)

# layers
nwell = input(64, 20)
diff = input(65, 20)
tap = input(65, 44)
poly = input(66, 20)
nsdm = input(93, 44)
psdm = input(94, 20)

# transistors and rings
gate = diff & poly
pgate = gate & nwell
ngate = gate - nwell
ntap = tap & nsdm & nwell
ptap = (tap & psdm) - nwell

total = gate.count
total > 0 or raise("guard_rings.drc: no transistor found in #{$top}")

unringed = {
  "pfet" => pgate.not_inside(ntap.merged.holes),
  "nfet" => ngate.not_inside(ptap.merged.holes),
}

count = 0
unringed.each do |kind, gates|
  gates.output("unringed #{kind}", "#{kind} gate outside the hole of a closed #{kind == 'pfet' ? 'n' : 'p'}-tap ring")
  gates.data.each do |polygon|
    box = polygon.bbox
    printf("unringed %s at (%.3f, %.3f) um\n", kind, box.center.x * 0.001, box.center.y * 0.001)
    count += 1
  end
end

puts "#{count} of #{total} transistors unringed"
exit(1) if count > 0
