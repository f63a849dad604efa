#include "rules/rules.hpp"

namespace kinrow {

namespace {

Selector on(Layer layer, std::vector<Role> roles = {}, Doping doping = Doping::None) {
  return Selector{layer, std::move(roles), doping};
}

const Selector kUnused{};

}  // namespace

// Values are in nm, and in nm^2 for Area. The rules unit test compares each with the kit's Magic tech file, or
// with its KLayout deck where Magic does not name the rule.
const RuleTable &sky130Rules() {
  using K = RuleKind;
  static const RuleTable table({
      // DIFF AND TAP
      {"difftap.1", K::Width, on(Layer::Diff), kUnused, 150},
      {"difftap.1", K::Width, on(Layer::Tap), kUnused, 150},
      {"difftap.3", K::Spacing, on(Layer::Diff), on(Layer::Diff), 270},
      {"difftap.3", K::Spacing, on(Layer::Tap), on(Layer::Tap), 270},
      {"difftap.3", K::Spacing, on(Layer::Diff), on(Layer::Tap), 270},

      // POLY
      {"poly.1a", K::Width, on(Layer::Poly), kUnused, 150},
      {"poly.2", K::Spacing, on(Layer::Poly), on(Layer::Poly), 210},
      {"poly.4", K::Spacing, on(Layer::Poly, {Role::Plain}), on(Layer::Diff, {Role::Plain}), 75},
      {"poly.5", K::Spacing, on(Layer::Poly, {Role::Plain}), on(Layer::Tap), 55},
      {"poly.6", K::Spacing, on(Layer::Poly, {Role::Gate}), on(Layer::Tap), 300, true},
      {"poly.7", K::Extension, on(Layer::Diff), on(Layer::Poly, {Role::Gate}), 250},
      {"poly.8", K::Extension, on(Layer::Poly), on(Layer::Diff, {Role::Gate}), 130},

      // LICON
      {"licon.1", K::Size, on(Layer::Licon), kUnused, 170},
      {"licon.2", K::Spacing, on(Layer::Licon), on(Layer::Licon), 170},
      {"licon.4", K::Enclosure, on(Layer::Li), on(Layer::Licon), 0},
      {"licon.4", K::Enclosure, on(Layer::Tap), on(Layer::Licon, {Role::TapCut}), 0},
      {"licon.5a", K::Enclosure, on(Layer::Diff), on(Layer::Licon, {Role::DiffCut}), 40},
      {"licon.5c", K::EnclosureAdjacent, on(Layer::Diff), on(Layer::Licon, {Role::DiffCut}), 60},
      {"licon.7", K::EnclosureAdjacent, on(Layer::Tap), on(Layer::Licon, {Role::TapCut}), 120},
      {"licon.8", K::Enclosure, on(Layer::Poly), on(Layer::Licon, {Role::PolyCut}), 50},
      {"licon.8a", K::EnclosureAdjacent, on(Layer::Poly), on(Layer::Licon, {Role::PolyCut}), 80},
      {"licon.11", K::Spacing, on(Layer::Licon, {Role::DiffCut, Role::TapCut}), on(Layer::Poly, {Role::Gate}), 55},
      {"licon.14", K::Spacing, on(Layer::Licon, {Role::PolyCut}), on(Layer::Diff), 190},
      {"licon.14", K::Spacing, on(Layer::Licon, {Role::PolyCut}), on(Layer::Tap), 190},
      {"licon.9+psdm.5a", K::Spacing, on(Layer::Licon, {Role::PolyCut}), on(Layer::Diff, {}, Doping::P), 235},
      {"licon.9+psdm.5a", K::Spacing, on(Layer::Licon, {Role::PolyCut}), on(Layer::Tap, {}, Doping::P), 235},

      // NPC AROUND POLY CUTS
      // The kit grows npc 0.1 um around every poly cut (licon.15), and npc keeps 0.09 um from diff and tap
      // cuts (licon.13), so the two cuts need their sum.
      {"licon.13+licon.15", K::Spacing, on(Layer::Licon, {Role::PolyCut}),
       on(Layer::Licon, {Role::DiffCut, Role::TapCut}), 190},
      // The bumps of npc around poly cuts outside the core band are shapes of their own.
      {"npc.2", K::Spacing, on(Layer::Npc), on(Layer::Npc), 270},
      {"npc.4", K::Spacing, on(Layer::Npc), on(Layer::Diff, {Role::Gate}), 90},
      {"npc.4", K::Spacing, on(Layer::Npc), on(Layer::Poly, {Role::Gate}), 90},
      {"licon.13", K::Spacing, on(Layer::Npc), on(Layer::Licon, {Role::DiffCut, Role::TapCut}), 90},

      // LI
      {"li.1", K::Width, on(Layer::Li), kUnused, 170},
      {"li.3", K::Spacing, on(Layer::Li), on(Layer::Li), 170},
      {"li.5", K::EnclosureAdjacent, on(Layer::Li), on(Layer::Licon), 80},
      {"li.6", K::Area, on(Layer::Li), kUnused, 56100},

      // MCON
      {"ct.1", K::Size, on(Layer::Mcon), kUnused, 170},
      {"ct.2", K::Spacing, on(Layer::Mcon), on(Layer::Mcon), 190},
      {"ct.4", K::Enclosure, on(Layer::Li), on(Layer::Mcon), 0},

      // MET1
      {"m1.1", K::Width, on(Layer::Met1), kUnused, 140},
      {"m1.2", K::Spacing, on(Layer::Met1), on(Layer::Met1), 140},
      {"m1.4", K::Enclosure, on(Layer::Met1), on(Layer::Mcon), 30},
      {"m1.5", K::EnclosureAdjacent, on(Layer::Met1), on(Layer::Mcon), 60},
      {"m1.6", K::Area, on(Layer::Met1), kUnused, 83000},
  });
  return table;
}

}  // namespace kinrow
