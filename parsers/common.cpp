#include "parsers/common.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace agil {

static const char* kLayerNames[] = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                    "Via1",   "Via2",   "Via3",   "Via4"};

const char* layerName(Layer l) { return kLayerNames[static_cast<int>(l)]; }

bool parseLayer(const std::string& s, Layer& out) {
  for (int i = 0; i < 9; ++i)
    if (s == kLayerNames[i]) {
      out = static_cast<Layer>(i);
      return true;
    }
  return false;
}

int metalIndex(Layer l) {
  int i = static_cast<int>(l);
  return i <= 2 ? i : -1;
}

void fail(const std::string& file, int line, const std::string& msg) {
  throw Error(file + ":" + std::to_string(line) + ": " + msg);
}
void fail(const std::string& msg) { throw Error("agil: " + msg); }

std::vector<std::string> splitLine(const std::string& line, char comment) {
  std::string s = line;
  if (comment) {
    auto pos = s.find(comment);
    if (pos != std::string::npos) s.erase(pos);
  }
  std::istringstream in(s);
  std::vector<std::string> out;
  std::string t;
  while (in >> t) out.push_back(t);
  return out;
}

std::vector<std::string> readLines(const std::string& file) {
  std::ifstream in(file);
  if (!in) fail("cannot read " + file);
  std::vector<std::string> lines;
  std::string l;
  while (std::getline(in, l)) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    lines.push_back(l);
  }
  return lines;
}

bool parseInt(const std::string& s, long& out) {
  size_t i = 0;
  if (i < s.size() && (s[i] == '-' || s[i] == '+')) ++i;
  if (i == s.size() || s.size() > 12) return false;
  for (size_t k = i; k < s.size(); ++k)
    if (!std::isdigit(static_cast<unsigned char>(s[k]))) return false;
  out = std::stol(s);
  return true;
}

bool parseSpiceNumber(const std::string& s, double& out) {
  if (s.empty()) return false;
  const char* begin = s.c_str();
  char* end = nullptr;
  double v = std::strtod(begin, &end);
  if (end == begin) return false;
  std::string suffix(end);
  for (auto& c : suffix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  double scale = 1;
  if (suffix.empty()) scale = 1;
  else if (suffix == "f") scale = 1e-15;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "n") scale = 1e-9;
  else if (suffix == "u") scale = 1e-6;
  else if (suffix == "m") scale = 1e-3;
  else if (suffix == "k") scale = 1e3;
  else if (suffix == "meg") scale = 1e6;
  else if (suffix == "g") scale = 1e9;
  else if (suffix == "t") scale = 1e12;
  else return false;
  // strtod also reads "inf"/"nan"/hex: not numbers in a netlist
  if (!std::isfinite(v) || s.find_first_of("xXiInN") < static_cast<size_t>(end - begin))
    return false;
  out = v * scale;
  return true;
}

bool spiceToNm(const std::string& s, long& nm) {
  double v;
  if (!parseSpiceNumber(s, v)) return false;
  double n = v * 1e9;
  if (std::fabs(n) > 1e9) return false;
  double r = std::round(n);
  if (std::fabs(n - r) > 1e-6) return false;
  nm = static_cast<long>(r);
  return true;
}

std::string nmToMicronString(long nm) {
  std::string sign = nm < 0 ? "-" : "";
  long a = nm < 0 ? -nm : nm;
  std::string s = sign + std::to_string(a / 1000);
  long frac = a % 1000;
  if (frac) {
    char buf[8];
    std::snprintf(buf, sizeof buf, "%03ld", frac);
    std::string f(buf);
    while (f.back() == '0') f.pop_back();
    s += "." + f;
  }
  return s + "u";
}

}  // namespace agil
