#include "rules/rules.hpp"

#include <algorithm>

namespace kinrow {

bool Selector::matches(const Rect &rect) const {
  if (rect.layer != layer) return false;
  if (doping != Doping::None && rect.doping != doping) return false;
  return roles.empty() || std::find(roles.begin(), roles.end(), rect.role) != roles.end();
}

const Rule *RuleTable::find(const std::string &name) const {
  for (const auto &rule : rules_)
    if (rule.name == name) return &rule;
  return nullptr;
}

std::vector<const Rule *> RuleTable::ofKind(RuleKind kind) const {
  std::vector<const Rule *> found;
  for (const auto &rule : rules_)
    if (rule.kind == kind) found.push_back(&rule);
  return found;
}

Coord RuleTable::width(Layer layer) const {
  for (const auto &rule : rules_)
    if (rule.kind == RuleKind::Width && rule.a.layer == layer && rule.a.roles.empty() &&
        rule.a.doping == Doping::None)
      return rule.value;
  return 0;
}

// Only a rule between every shape of the layer counts, so a restricted pair such as poly cut to diff cut does not.
Coord RuleTable::spacing(Layer layer) const {
  for (const auto &rule : rules_) {
    if (rule.kind != RuleKind::Spacing) continue;
    bool everyShape = rule.a.roles.empty() && rule.b.roles.empty() && rule.a.doping == Doping::None &&
                      rule.b.doping == Doping::None;
    if (rule.a.layer == layer && rule.b.layer == layer && everyShape) return rule.value;
  }
  return 0;
}

}  // namespace kinrow
