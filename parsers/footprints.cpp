#include "parsers/footprints.h"

#include <algorithm>
#include <set>

namespace agil {

std::string normaliseKey(const std::vector<std::string>& tokens) {
  std::vector<std::string> params(tokens.begin() + 1, tokens.end());
  std::sort(params.begin(), params.end());
  std::string k = tokens[0];
  for (auto& p : params) k += " " + p;
  return k;
}

const Footprint* Footprints::find(const std::string& deviceKey) const {
  auto it = byKey.find(normaliseKey(splitLine(deviceKey, 0)));
  return it == byKey.end() ? nullptr : &it->second;
}

Footprints parseFootprints(const std::string& file) {
  Footprints fps;
  fps.file = file;
  auto lines = readLines(file);
  Footprint* cur = nullptr;
  bool hasBbox = false;
  auto finish = [&](int ln) {
    if (!hasBbox) fail(file, ln, "footprint " + cur->key + " has no bbox");
    std::set<std::string> names;  // a terminal may have several boxes
    for (auto& t : cur->terms) names.insert(t.name);
    for (auto& s : cur->shapes)
      if (!s.term.empty() && !names.count(s.term)) fail(file, s.line, "shape names term " + s.term + " that has no term line");
  };
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i) + 1;
    auto t = splitLine(lines[i], '#');
    if (t.empty()) continue;
    const std::string& kw = t[0];
    auto box = [&](size_t k) {
      long v[4];
      for (int j = 0; j < 4; ++j) {
        if (k + j >= t.size()) fail(file, ln, kw + ": expected 4 coordinates");
        if (!parseInt(t[k + j], v[j])) fail(file, ln, kw + ": " + t[k + j] + " is not a number");
        if (v[j] < -1000000 || v[j] > 1000000) fail(file, ln, kw + ": " + t[k + j] + " out of range");
      }
      if (v[0] >= v[2] || v[1] >= v[3]) fail(file, ln, kw + ": empty box");
      return mkbox(v[0], v[1], v[2], v[3]);
    };
    auto layer = [&](const std::string& s) {
      Layer l;
      if (!parseLayer(s, l)) fail(file, ln, "unknown layer " + s);
      return l;
    };
    if (kw == "footprint") {
      if (cur) fail(file, ln, "footprint inside footprint " + cur->key + " (missing end)");
      if (t.size() < 2) fail(file, ln, "footprint needs a pcell name");
      for (size_t k = 2; k < t.size(); ++k)
        if (t[k].find('=') == std::string::npos) fail(file, ln, "expected param=value, got " + t[k]);
      std::string key = normaliseKey(std::vector<std::string>(t.begin() + 1, t.end()));
      if (fps.byKey.count(key)) fail(file, ln, "footprint " + key + " given twice");
      cur = &fps.byKey[key];
      cur->key = key;
      cur->line = ln;
      hasBbox = false;
      continue;
    }
    if (!cur) fail(file, ln, kw + " outside a footprint");
    if (kw == "bbox") {
      if (t.size() != 5) fail(file, ln, "expected 'bbox x0 y0 x1 y1'");
      cur->bbox = box(1);
      hasBbox = true;
    } else if (kw == "term") {
      if (t.size() != 7) fail(file, ln, "expected 'term name layer x0 y0 x1 y1'");
      cur->terms.push_back({t[1], layer(t[2]), box(3), ln});
    } else if (kw == "shape") {
      if (t.size() != 7) fail(file, ln, "expected 'shape layer x0 y0 x1 y1 term|-'");
      cur->shapes.push_back({layer(t[1]), box(2), t[6] == "-" ? "" : t[6], ln});
    } else if (kw == "end") {
      if (t.size() != 1) fail(file, ln, "end takes nothing");
      finish(ln);
      cur = nullptr;
    } else {
      fail(file, ln, "unknown keyword " + kw);
    }
  }
  if (cur) fail(file, cur->line, "footprint " + cur->key + " has no end: truncated file?");
  if (fps.byKey.empty()) fail(file, std::max<int>(1, static_cast<int>(lines.size())), "no footprints in file");
  return fps;
}

}  // namespace agil
