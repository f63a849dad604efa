#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "rules/rules.hpp"

namespace kinrow {
namespace {

// KIT FILES
std::string pdkFile(const std::string &relative) {
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set, so the kit's rule decks cannot be read");
  return std::string(root) + "/" + relative;
}

std::vector<std::string> readLines(const std::string &path) {
  std::ifstream stream(path);
  if (!stream) throw std::runtime_error(path + ": cannot open");
  std::vector<std::string> lines;
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

std::string trim(const std::string &text) {
  size_t begin = text.find_first_not_of(" \t\r");
  if (begin == std::string::npos) return "";
  size_t end = text.find_last_not_of(" \t\r");
  return text.substr(begin, end - begin + 1);
}

// One rule statement of a deck: its message and the value it checks, in nm (nm^2 for areas).
struct DeckRule {
  std::string message;
  double value = 0;
  bool hasValue = false;
  int line = 0;
};

// MAGIC TECH FILE
// Magic's drc section states distances in lambda / scalefactor, and the cifoutput scalefactor gives lambda in nm.
std::vector<DeckRule> readMagicDrc(const std::string &path) {
  std::vector<std::string> lines = readLines(path);

  double lambdaNm = 0;
  double drcScale = 0;
  bool inCifOutput = false;
  bool inDrc = false;
  std::vector<DeckRule> rules;

  for (size_t index = 0; index < lines.size(); ++index) {
    int first = static_cast<int>(index) + 1;
    std::string statement = trim(lines[index]);
    while (!statement.empty() && statement.back() == '\\' && index + 1 < lines.size())
      statement = trim(statement.substr(0, statement.size() - 1)) + " " + trim(lines[++index]);
    if (statement.empty() || statement[0] == '#') continue;

    // Sections
    if (lines[first - 1].rfind("cifoutput", 0) == 0) inCifOutput = true;
    if (lines[first - 1].rfind("drc", 0) == 0) inDrc = true;
    if (lines[first - 1].rfind("end", 0) == 0) inCifOutput = inDrc = false;

    std::istringstream words(statement);
    std::string keyword;
    words >> keyword;
    if (keyword == "scalefactor") {
      double value = 0;
      words >> value;
      if (inCifOutput && lambdaNm == 0) lambdaNm = value;
      if (inDrc) drcScale = value;
      continue;
    }
    if (!inDrc) continue;

    // Tokens outside the quoted message
    size_t quote = statement.find('"');
    if (quote == std::string::npos) continue;
    size_t close = statement.find('"', quote + 1);
    DeckRule rule;
    rule.message = statement.substr(quote + 1, close - quote - 1);
    rule.line = first;
    std::vector<std::string> tokens;
    std::istringstream head(statement.substr(0, quote));
    for (std::string token; head >> token;) tokens.push_back(token);

    size_t position = 0;
    if (keyword == "width" || keyword == "area")
      position = 2;
    else if (keyword == "spacing" || keyword == "surround" || keyword == "overhang" || keyword == "extend" ||
             keyword == "edge4way")
      position = 3;
    if (position > 0 && position < tokens.size()) {
      try {
        size_t used = 0;
        double raw = std::stod(tokens[position], &used);
        if (used == tokens[position].size()) {
          double nmPerUnit = lambdaNm / drcScale;
          rule.value = keyword == "area" ? raw * nmPerUnit * nmPerUnit : raw * nmPerUnit;
          rule.hasValue = true;
        }
      } catch (const std::exception &) {
        rule.hasValue = false;
      }
    }
    rules.push_back(rule);
  }

  if (lambdaNm <= 0 || drcScale <= 0) throw std::runtime_error(path + ": no cifoutput or drc scalefactor");
  if (rules.empty()) throw std::runtime_error(path + ": no drc rules found");
  return rules;
}

// KLAYOUT DECK
// Each check ends in .output("NAME", ...); its first decimal number is the limit in um, and a bare
// .not() check such as "mcon.not(li)" is a coverage rule, an enclosure of 0.
std::vector<DeckRule> readKLayoutDeck(const std::string &path) {
  std::vector<std::string> lines = readLines(path);
  std::vector<DeckRule> rules;
  const std::regex output(R"re(^(.*)\.output\("([^"]+)")re");
  const std::regex number(R"(\d+\.\d+)");
  for (size_t index = 0; index < lines.size(); ++index) {
    std::smatch match;
    if (trim(lines[index]).rfind('#', 0) == 0 || !std::regex_search(lines[index], match, output)) continue;
    DeckRule rule;
    rule.message = "(" + match[2].str() + ")";
    rule.line = static_cast<int>(index) + 1;
    std::string expression = match[1].str();
    std::smatch limit;
    if (std::regex_search(expression, limit, number)) {
      rule.value = std::stod(limit[0].str()) * 1000.0;
      rule.hasValue = true;
    } else if (expression.find(".not(") != std::string::npos) {
      rule.value = 0;
      rule.hasValue = true;
    }
    rules.push_back(rule);
  }
  if (rules.empty()) throw std::runtime_error(path + ": no checks found");
  return rules;
}

struct KitDecks {
  std::vector<DeckRule> magic;
  std::vector<DeckRule> klayout;
};

const KitDecks &kitDecks() {
  static const KitDecks decks{readMagicDrc(pdkFile("sky130A/libs.tech/magic/sky130A.tech")),
                              readKLayoutDeck(pdkFile("sky130A/libs.tech/klayout/drc/sky130A.lydrc"))};
  return decks;
}

// Magic spells some of the kit's names its own way.
std::string magicName(const std::string &name) {
  std::string result = name;
  auto replacePrefix = [&](const std::string &from, const std::string &to) {
    if (result.rfind(from, 0) == 0) result = to + result.substr(from.size());
  };
  replacePrefix("difftap.", "diff/tap.");
  replacePrefix("ct.", "mcon.");
  replacePrefix("m1.", "met1.");
  size_t plus = result.find('+');
  if (plus != std::string::npos) result = result.substr(0, plus) + " + " + result.substr(plus + 1);
  return result;
}

// Rules that Magic's tech file does not write under the kit's name, so they are read from the KLayout deck.
const std::set<std::string> kKLayoutOnly = {
    "licon.4",            // Magic draws licon only as contact types that carry their li1
    "ct.4",               // Magic's mcon carries its li1 (exact_overlap mcon/li)
    "licon.13+licon.15",  // Magic grows npc itself and has no npc rules
    "npc.2",
    "npc.4",
    "licon.13",
};

const DeckRule *firstWithName(const std::vector<DeckRule> &rules, const std::string &name) {
  for (const auto &rule : rules)
    if (rule.message.find("(" + name + ")") != std::string::npos) return &rule;
  return nullptr;
}

// Empty when the rule's value agrees with the kit, else a line saying what differs.
std::string compareRule(const Rule &rule, const KitDecks &decks) {
  std::string table = std::to_string(rule.value);
  std::string spelled = magicName(rule.name);
  if (const DeckRule *found = firstWithName(decks.magic, spelled)) {
    if (!found->hasValue) return rule.name + ": cannot read a value at Magic tech line " + std::to_string(found->line);
    if (std::llround(found->value) != rule.value)
      return rule.name + ": table " + table + ", Magic tech line " + std::to_string(found->line) + " has " +
             std::to_string(std::llround(found->value));
    return "";
  }

  if (!kKLayoutOnly.count(rule.name)) return rule.name + ": not found in the Magic tech file as (" + spelled + ")";

  // A name joined with '+' is the sum of its parts
  double sum = 0;
  std::stringstream parts(rule.name);
  for (std::string part; std::getline(parts, part, '+');) {
    const DeckRule *found = firstWithName(decks.klayout, part);
    if (!found) return rule.name + ": " + part + " not found in the KLayout deck";
    if (!found->hasValue) return rule.name + ": cannot read a value at KLayout line " + std::to_string(found->line);
    sum += rule.kind == RuleKind::Area ? found->value * 1000.0 : found->value;
  }
  if (std::llround(sum) != rule.value)
    return rule.name + ": table " + table + ", KLayout deck has " + std::to_string(std::llround(sum));
  return "";
}

// VALUES AGAINST THE KIT
TEST(RuleTable, EveryRuleMatchesTheKit) {
  const KitDecks &decks = kitDecks();
  ASSERT_FALSE(sky130Rules().all().empty());
  for (const auto &rule : sky130Rules().all()) EXPECT_EQ(compareRule(rule, decks), "");
}

// npc is not a layer of the table, so its numbers are held against the KLayout deck here.
TEST(RuleTable, NpcNumbersMatchTheKLayoutDeck) {
  const std::vector<std::pair<const char *, Coord>> numbers = {
      {"licon.15", kNpcGrowth}, {"npc.2", kNpcSpacing}, {"licon.13", kNpcToDiffCut}, {"npc.4", kNpcToDiffCut}};
  for (const auto &[name, value] : numbers) {
    const DeckRule *found = firstWithName(kitDecks().klayout, name);
    ASSERT_NE(found, nullptr) << name;
    EXPECT_EQ(std::llround(found->value), value) << name;
  }
}

TEST(RuleTable, MagicScaleIsNanometres) {
  const DeckRule *poly = firstWithName(kitDecks().magic, "poly.2");
  ASSERT_NE(poly, nullptr);
  EXPECT_EQ(std::llround(poly->value), 210);
  const DeckRule *area = firstWithName(kitDecks().magic, "met1.6");
  ASSERT_NE(area, nullptr);
  EXPECT_EQ(std::llround(area->value), 83000);
}

TEST(RuleTable, WrongValueIsCaught) {
  Rule spacing = *sky130Rules().find("li.3");
  spacing.value = 165;
  EXPECT_NE(compareRule(spacing, kitDecks()), "");
  spacing.value = 175;
  EXPECT_NE(compareRule(spacing, kitDecks()), "");

  Rule npc = *sky130Rules().find("licon.13+licon.15");
  npc.value = 185;
  EXPECT_NE(compareRule(npc, kitDecks()), "");
}

TEST(RuleTable, UnknownNameIsCaught) {
  Rule rule = *sky130Rules().find("li.3");
  rule.name = "li.33";
  EXPECT_NE(compareRule(rule, kitDecks()).find("not found"), std::string::npos);
}

TEST(RuleTable, MissingTechFileFails) {
  EXPECT_THROW(readMagicDrc("no_such_dir/sky130A.tech"), std::runtime_error);
  EXPECT_THROW(readKLayoutDeck("no_such_dir/sky130A.lydrc"), std::runtime_error);
}

TEST(RuleTable, GarbledTechFileFails) {
  std::string path = ::testing::TempDir() + "garbled.tech";
  std::ofstream(path) << "tech\n format 35\nend\n";
  EXPECT_THROW(readMagicDrc(path), std::runtime_error);
}

// LOOKUPS
TEST(RuleTable, SameLayerWidthAndSpacing) {
  const RuleTable &rules = sky130Rules();
  EXPECT_EQ(rules.width(Layer::Diff), 150);
  EXPECT_EQ(rules.width(Layer::Tap), 150);
  EXPECT_EQ(rules.width(Layer::Poly), 150);
  EXPECT_EQ(rules.width(Layer::Li), 170);
  EXPECT_EQ(rules.width(Layer::Met1), 140);
  EXPECT_EQ(rules.width(Layer::Nwell), 0);
  EXPECT_EQ(rules.spacing(Layer::Diff), 270);
  EXPECT_EQ(rules.spacing(Layer::Poly), 210);
  EXPECT_EQ(rules.spacing(Layer::Li), 170);
  EXPECT_EQ(rules.spacing(Layer::Mcon), 190);
  EXPECT_EQ(rules.spacing(Layer::Met1), 140);

  // Poly cut to diff cut (190) is a restricted pair, so the licon spacing stays licon.2
  EXPECT_EQ(rules.spacing(Layer::Licon), 170);
}

TEST(RuleTable, FindAndKinds) {
  const RuleTable &rules = sky130Rules();
  ASSERT_NE(rules.find("licon.14"), nullptr);
  EXPECT_EQ(rules.find("licon.14")->b.layer, Layer::Diff);
  EXPECT_EQ(rules.find("no.such.rule"), nullptr);

  std::set<std::string> areas;
  for (const Rule *rule : rules.ofKind(RuleKind::Area)) areas.insert(rule->name);
  EXPECT_EQ(areas, (std::set<std::string>{"li.6", "m1.6"}));
}

TEST(Selector, RolesAndDoping) {
  Rect polyCut{Layer::Licon, {0, 0, 170, 170}, Doping::None, Role::PolyCut};
  Rect diffCut{Layer::Licon, {0, 0, 170, 170}, Doping::None, Role::DiffCut};
  Rect pDiff{Layer::Diff, {0, 0, 500, 500}, Doping::P, Role::Plain};
  Rect nDiff{Layer::Diff, {0, 0, 500, 500}, Doping::N, Role::Plain};

  Selector anyLicon{Layer::Licon, {}};
  Selector polyCuts{Layer::Licon, {Role::PolyCut}};
  Selector pOnly{Layer::Diff, {}, Doping::P};

  EXPECT_TRUE(anyLicon.matches(polyCut));
  EXPECT_TRUE(anyLicon.matches(diffCut));
  EXPECT_TRUE(polyCuts.matches(polyCut));
  EXPECT_FALSE(polyCuts.matches(diffCut));
  EXPECT_FALSE(polyCuts.matches(pDiff));
  EXPECT_TRUE(pOnly.matches(pDiff));
  EXPECT_FALSE(pOnly.matches(nDiff));
}

}  // namespace
}  // namespace kinrow
