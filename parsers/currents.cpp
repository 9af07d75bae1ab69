#include "parsers/currents.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "parsers/common.h"

namespace agil {

Currents parseCurrents(const std::string& file) {
  Currents c;
  c.file = file;
  auto lines = readLines(file);
  int nstate = 0, statesLine = 0;
  bool ended = false;
  std::set<std::pair<std::string, std::string>> seen;  // (point, logic) of the state lines
  std::map<std::string, std::pair<double, int>> maxTerm, maxPort;  // claimed max and its line
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i) + 1;
    auto tok = splitLine(lines[i], '#');
    if (tok.empty()) continue;
    if (ended) fail(file, ln, "text after 'end'");
    const std::string& k = tok[0];
    auto amps = [&](const std::string& s) {
      double v;
      if (!parseSpiceNumber(s, v) || !std::isfinite(v)) fail(file, ln, s + " is not a current");
      return v;
    };
    auto stateOf = [&](const std::string& s) {
      long v;
      if (!parseInt(s, v) || v < 1 || v > c.states) fail(file, ln, "state " + s + " is not 1.." + std::to_string(c.states));
      return static_cast<int>(v) - 1;
    };
    auto put = [&](std::map<std::string, std::vector<double>>& m, const std::string& key, int st, double v) {
      auto& vec = m[key];
      if (vec.empty()) vec.assign(c.states, NAN);
      if (!std::isnan(vec[st])) fail(file, ln, key + " given twice in state " + std::to_string(st + 1));
      vec[st] = v;
    };
    auto listed = [](const std::vector<std::string>& v, const std::string& s) {
      return std::find(v.begin(), v.end(), s) != v.end();
    };
    if (k == "cell" && tok.size() == 2) c.cell = tok[1];
    else if (k == "netlist" && tok.size() == 2) {
    } else if ((k == "points" || k == "logic") && tok.size() >= 2) {
      auto& v = k == "points" ? c.points : c.logic;
      if (!v.empty()) fail(file, ln, "a second '" + k + "' line");
      for (size_t t = 1; t < tok.size(); ++t) {
        if (listed(v, tok[t])) fail(file, ln, k + ": " + tok[t] + " listed twice");
        v.push_back(tok[t]);
      }
    } else if (k == "states" && tok.size() == 2) {
      long v;
      if (!parseInt(tok[1], v) || v < 1 || v > 10000) fail(file, ln, "states: " + tok[1] + " is not a count");
      c.states = static_cast<int>(v);
      statesLine = ln;
    } else if (k == "state" && tok.size() == 4) {
      if (c.points.empty() || c.logic.empty()) fail(file, ln, "a state line before the 'points' and 'logic' lines");
      if (!listed(c.points, tok[2])) fail(file, ln, "state " + tok[1] + ": " + tok[2] + " is not on the 'points' line");
      if (!listed(c.logic, tok[3])) fail(file, ln, "state " + tok[1] + ": " + tok[3] + " is not on the 'logic' line");
      if (!seen.insert({tok[2], tok[3]}).second) fail(file, ln, "state " + tok[1] + ": " + tok[2] + " " + tok[3] + " given twice");
      if (stateOf(tok[1]) != nstate) fail(file, ln, "state " + tok[1] + " out of order");
      ++nstate;
    } else if (k == "i" && tok.size() == 5) {
      put(c.term, tok[2] + "." + tok[3], stateOf(tok[1]), amps(tok[4]));
    } else if (k == "port" && tok.size() == 4) {
      put(c.port, tok[2], stateOf(tok[1]), amps(tok[3]));
    } else if (k == "max" && tok.size() == 4) {
      maxTerm[tok[1] + "." + tok[2]] = {amps(tok[3]), ln};
    } else if (k == "maxport" && tok.size() == 3) {
      maxPort[tok[1]] = {amps(tok[2]), ln};
    } else if (k == "end" && tok.size() == 1) {
      ended = true;
    } else {
      fail(file, ln, "expected cell, netlist, points, logic, states, state, i, port, max, maxport or end, got '" + lines[i] + "'");
    }
  }
  int last = std::max<int>(1, static_cast<int>(lines.size()));
  if (!ended) fail(file, last, "no 'end' line (truncated file?)");
  if (c.cell.empty() || c.states == 0) fail(file, last, "no 'cell' or 'states' line");
  if (c.points.empty() || c.logic.empty()) fail(file, last, "no 'points' or 'logic' line");
  // every listed point times every listed logic state: name the ones missing
  std::vector<std::string> lack;
  for (auto& p : c.points)
    for (auto& l : c.logic)
      if (!seen.count({p, l})) lack.push_back(p + " " + l);
  if (!lack.empty()) {
    std::string names;
    for (size_t j = 0; j < lack.size() && j < 6; ++j) names += (j ? ", " : "") + lack[j];
    if (lack.size() > 6) names += " and " + std::to_string(lack.size() - 6) + " more";
    fail(file, statesLine, std::to_string(lack.size()) + " of " + std::to_string(c.points.size()) + " points x " +
                               std::to_string(c.logic.size()) + " logic states missing: " + names);
  }
  if (nstate != c.states) fail(file, last, std::to_string(nstate) + " state lines, 'states' says " + std::to_string(c.states));
  auto complete = [&](const std::map<std::string, std::vector<double>>& m,
                      const std::map<std::string, std::pair<double, int>>& mx, const char* what) {
    for (auto& [key, vec] : m) {
      for (int s = 0; s < c.states; ++s)
        if (std::isnan(vec[s])) fail(file, last, std::string(what) + " " + key + ": no value in state " + std::to_string(s + 1));
      double big = 0;
      for (double v : vec) big = std::max(big, std::fabs(v));
      auto it = mx.find(key);
      if (it == mx.end()) fail(file, last, std::string(what) + " " + key + ": no max line");
      if (std::fabs(it->second.first - big) > 1e-12 * std::max(big, 1e-9) + 1e-15)
        fail(file, it->second.second, std::string(what) + " " + key + ": max is not the largest |current| of its states");
    }
    for (auto& [key, v] : mx)
      if (!m.count(key)) fail(file, v.second, std::string(what) + " " + key + ": a max line without values");
  };
  complete(c.term, maxTerm, "terminal");
  complete(c.port, maxPort, "port");
  return c;
}

}  // namespace agil
