#include "compact/device_match.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <map>
#include <set>
#include <tuple>

#include "geometry/errors.hpp"

namespace kinrow {

namespace {

std::string lower(std::string text) {
  for (char &letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
  return text;
}

Doping typeOfModel(const std::string &model) { return model.rfind("pfet", 0) == 0 ? Doping::P : Doping::N; }

bool unnamed(const std::string &net) { return net.rfind("_n", 0) == 0; }

// One schematic device instance; m = 2 gives two slots.
struct Slot {
  int device = 0;
  Doping type = Doping::N;
  std::string gate, source, drain;  // lower case
  double rank = 0;                  // place of (W, L) among the slots of its type, 0 to 1
};

class Matcher {
 public:
  Matcher(const Cell &cell, const Subckt &target, long stepLimit)
      : cell_(cell), target_(target), stepLimit_(stepLimit) {}

  std::vector<DeviceTarget> run();

 private:
  bool search(size_t matched);
  int nextDevice() const;
  bool fits(int device, const Slot &slot, bool swapped) const;
  void bind(int device, int slot, bool swapped, std::vector<int> &bound);
  void unbind(const std::vector<int> &bound);
  bool compatible(int layoutNet, const std::string &schematicNet) const;
  std::string layoutNetName(int net) const { return cell_.nets.at(net); }
  void orderParallelBySize();

  const Cell &cell_;
  const Subckt &target_;
  long stepLimit_;
  long steps_ = 0;

  std::vector<Slot> slots_;
  std::vector<double> layoutRank_;
  std::set<std::string> ports_;       // lower case
  std::set<std::string> labelled_;    // lower case names of labelled layout nets
  std::vector<int> slotOf_;           // per layout device, -1 while open
  std::vector<bool> swapped_;
  std::vector<bool> slotUsed_;
  std::map<int, std::string> forward_;   // layout net -> schematic net
  std::map<std::string, int> backward_;  // schematic net -> layout net
  size_t deepest_ = 0;
  int deepestDevice_ = -1;
};

std::vector<double> ranks(const std::vector<std::pair<Coord, Coord>> &sizes) {
  std::vector<std::pair<Coord, Coord>> distinct = sizes;
  std::sort(distinct.begin(), distinct.end());
  distinct.erase(std::unique(distinct.begin(), distinct.end()), distinct.end());
  std::vector<double> result;
  for (const auto &size : sizes) {
    auto place = std::lower_bound(distinct.begin(), distinct.end(), size) - distinct.begin();
    result.push_back(distinct.size() > 1 ? static_cast<double>(place) / static_cast<double>(distinct.size() - 1) : 0.0);
  }
  return result;
}

bool Matcher::compatible(int layoutNet, const std::string &schematicNet) const {
  auto known = forward_.find(layoutNet);
  if (known != forward_.end()) return known->second == schematicNet;
  auto taken = backward_.find(schematicNet);
  if (taken != backward_.end()) return false;
  const std::string name = lower(layoutNetName(layoutNet));
  if (!unnamed(layoutNetName(layoutNet))) return name == schematicNet;
  return !ports_.count(schematicNet) && !labelled_.count(schematicNet);
}

bool Matcher::fits(int device, const Slot &slot, bool swapped) const {
  const Device &item = cell_.devices[device];
  if (item.type != slot.type) return false;
  if (!compatible(item.gateNet, slot.gate)) return false;
  const std::string &source = swapped ? slot.drain : slot.source;
  const std::string &drain = swapped ? slot.source : slot.drain;
  if (!compatible(item.sourceNet, source) || !compatible(item.drainNet, drain)) return false;

  // one layout net on two terminals needs one schematic net there too, and the reverse
  std::vector<std::pair<int, std::string>> terminals{{item.gateNet, slot.gate}, {item.sourceNet, source}, {item.drainNet, drain}};
  for (size_t first = 0; first < terminals.size(); ++first)
    for (size_t second = first + 1; second < terminals.size(); ++second)
      if ((terminals[first].first == terminals[second].first) != (terminals[first].second == terminals[second].second))
        return false;
  return true;
}

void Matcher::bind(int device, int slot, bool swapped, std::vector<int> &bound) {
  const Device &item = cell_.devices[device];
  const Slot &target = slots_[slot];
  std::vector<std::pair<int, std::string>> terminals{{item.gateNet, target.gate},
                                                     {item.sourceNet, swapped ? target.drain : target.source},
                                                     {item.drainNet, swapped ? target.source : target.drain}};
  for (const auto &[net, name] : terminals)
    if (!forward_.count(net)) {
      forward_[net] = name;
      backward_[name] = net;
      bound.push_back(net);
    }
  slotOf_[device] = slot;
  swapped_[device] = swapped;
  slotUsed_[slot] = true;
}

void Matcher::unbind(const std::vector<int> &bound) {
  for (int net : bound) {
    backward_.erase(forward_[net]);
    forward_.erase(net);
  }
}

// The open device with the most terminals already bound, then the most labelled ones.
int Matcher::nextDevice() const {
  int best = -1;
  int bestScore = -1;
  for (size_t index = 0; index < cell_.devices.size(); ++index) {
    if (slotOf_[index] >= 0) continue;
    const Device &item = cell_.devices[index];
    int score = 0;
    for (int net : {item.gateNet, item.sourceNet, item.drainNet}) {
      if (forward_.count(net)) score += 4;
      else if (!unnamed(layoutNetName(net))) score += 1;
    }
    if (score > bestScore) {
      bestScore = score;
      best = static_cast<int>(index);
    }
  }
  return best;
}

bool Matcher::search(size_t matched) {
  if (matched == cell_.devices.size()) return true;
  if (++steps_ > stepLimit_)
    inputError(717, "the structural match of " + cell_.name + " with " + target_.name + " did not finish within " +
                        std::to_string(stepLimit_) + " steps");
  int device = nextDevice();
  if (matched >= deepest_) {
    deepest_ = matched;
    deepestDevice_ = device;
  }

  // candidates nearest in size rank first, so a match that sizes tell apart comes out right
  std::vector<std::pair<double, std::pair<int, bool>>> candidates;
  for (size_t slot = 0; slot < slots_.size(); ++slot) {
    if (slotUsed_[slot]) continue;
    for (bool swapped : {false, true})
      if (fits(device, slots_[slot], swapped))
        candidates.push_back({std::abs(slots_[slot].rank - layoutRank_[device]), {static_cast<int>(slot), swapped}});
  }
  std::stable_sort(candidates.begin(), candidates.end(),
                   [](const auto &first, const auto &second) { return first.first < second.first; });

  std::set<std::pair<std::string, std::string>> tried;  // identical slots need one try
  for (const auto &candidate : candidates) {
    auto [slot, swapped] = candidate.second;
    const Slot &item = slots_[slot];
    std::string key = item.gate + " " + (swapped ? item.drain : item.source) + " " + (swapped ? item.source : item.drain);
    std::string size = std::to_string(target_.devices[item.device].width) + "x" +
                       std::to_string(target_.devices[item.device].length);
    if (!tried.insert({key, size}).second) continue;
    std::vector<int> bound;
    bind(device, slot, swapped, bound);
    if (search(matched + 1)) return true;
    unbind(bound);
    slotOf_[device] = -1;
    slotUsed_[slot] = false;
  }
  return false;
}

// Parallel devices on the same nets can swap partners freely, so give the widest drawn device the
// widest schematic device.
void Matcher::orderParallelBySize() {
  std::map<std::tuple<int, int, int, int>, std::vector<int>> groups;
  for (size_t index = 0; index < cell_.devices.size(); ++index) {
    const Device &item = cell_.devices[index];
    int first = std::min(item.sourceNet, item.drainNet);
    int second = std::max(item.sourceNet, item.drainNet);
    groups[{static_cast<int>(item.type), item.gateNet, first, second}].push_back(static_cast<int>(index));
  }
  for (auto &[key, members] : groups) {
    if (members.size() < 2) continue;
    std::vector<int> chosen;
    for (int device : members) chosen.push_back(slotOf_[device]);
    auto drawn = [&](int device) {
      const Device &item = cell_.devices[device];
      return std::make_pair(item.width, item.length);
    };
    auto wanted = [&](int slot) {
      const SpiceDevice &item = target_.devices[slots_[slot].device];
      return std::make_pair(item.width, item.length);
    };
    std::stable_sort(members.begin(), members.end(), [&](int a, int b) { return drawn(a) < drawn(b); });
    std::stable_sort(chosen.begin(), chosen.end(), [&](int a, int b) { return wanted(a) < wanted(b); });
    for (size_t index = 0; index < members.size(); ++index) slotOf_[members[index]] = chosen[index];
  }
}

std::vector<DeviceTarget> Matcher::run() {
  for (const auto &port : target_.ports) ports_.insert(lower(port));
  for (const auto &net : cell_.nets)
    if (!unnamed(net)) labelled_.insert(lower(net));

  std::vector<std::pair<Coord, Coord>> slotSizes;
  for (size_t index = 0; index < target_.devices.size(); ++index) {
    const SpiceDevice &device = target_.devices[index];
    for (int copy = 0; copy < device.multiplier; ++copy) {
      slots_.push_back({static_cast<int>(index), typeOfModel(device.model), lower(device.gate), lower(device.source),
                        lower(device.drain), 0});
      slotSizes.push_back({device.width, device.length});
    }
  }
  for (Doping type : {Doping::N, Doping::P}) {
    std::vector<size_t> members;
    std::vector<std::pair<Coord, Coord>> sizes;
    for (size_t index = 0; index < slots_.size(); ++index)
      if (slots_[index].type == type) {
        members.push_back(index);
        sizes.push_back(slotSizes[index]);
      }
    std::vector<double> placed = ranks(sizes);
    for (size_t index = 0; index < members.size(); ++index) slots_[members[index]].rank = placed[index];
  }
  layoutRank_.assign(cell_.devices.size(), 0);
  for (Doping type : {Doping::N, Doping::P}) {
    std::vector<size_t> members;
    std::vector<std::pair<Coord, Coord>> sizes;
    for (size_t index = 0; index < cell_.devices.size(); ++index)
      if (cell_.devices[index].type == type) {
        members.push_back(index);
        sizes.push_back({cell_.devices[index].width, cell_.devices[index].length});
      }
    std::vector<double> placed = ranks(sizes);
    for (size_t index = 0; index < members.size(); ++index) layoutRank_[members[index]] = placed[index];
  }

  slotOf_.assign(cell_.devices.size(), -1);
  swapped_.assign(cell_.devices.size(), false);
  slotUsed_.assign(slots_.size(), false);

  if (!search(0)) {
    const Device &device = cell_.devices.at(std::max(deepestDevice_, 0));
    inputError(711, placeOf(cell_, device.line) + "layout device " + device.model + " at " + formatBox(device.gate) + " (gate " +
                        layoutNetName(device.gateNet) + ", " + layoutNetName(device.sourceNet) + ", " +
                        layoutNetName(device.drainNet) + ") matches no device of " + target_.name +
                        " that fits the rest of the circuit");
  }
  for (size_t slot = 0; slot < slots_.size(); ++slot)
    if (!slotUsed_[slot])
      inputError(713, "schematic device " + target_.devices[slots_[slot].device].name + " of " + target_.name +
                          " has no device in the layout");

  orderParallelBySize();
  std::vector<DeviceTarget> targets;
  for (size_t index = 0; index < cell_.devices.size(); ++index) {
    const SpiceDevice &item = target_.devices[slots_[slotOf_[index]].device];
    targets.push_back({item.name, item.width, item.length, item.model});
  }
  return targets;
}

}  // namespace

std::vector<DeviceTarget> matchDevices(const Cell &cell, const Subckt &target, long stepLimit) {
  return Matcher(cell, target, stepLimit).run();
}

}  // namespace kinrow
