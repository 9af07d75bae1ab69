#include "parsers/netlist.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>

#include "parsers/common.h"

namespace agil {

static std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string Device::key() const {
  std::string k = pcell;
  for (auto& p : params) k += " " + p.first + "=" + p.second;
  return k;
}

std::string Device::netOf(const std::string& term) const {
  for (size_t i = 0; i < terms.size(); ++i)
    if (terms[i] == term) return nets[i];
  return "";
}

const Device* Netlist::find(const std::string& dev) const {
  for (auto& d : devices)
    if (d.name == dev) return &d;
  return nullptr;
}

bool Netlist::hasNet(const std::string& net) const {
  for (auto& d : devices)
    if (std::find(d.nets.begin(), d.nets.end(), net) != d.nets.end()) return true;
  return false;
}

bool Netlist::isPort(const std::string& net) const {
  return std::find(ports.begin(), ports.end(), net) != ports.end();
}

namespace {

struct Stmt {
  std::vector<Token> toks;
};

// What each model takes: the element letter, nodes before the model name
// (substrate last), terminal names, and its parameters.
struct ModelInfo {
  const char* model;
  char letter;
  const char* pcell;
  int nodes;
  std::vector<std::string> terms;  // without the substrate
  bool hasSub;
  std::vector<std::string> allowed;
  std::vector<std::string> required;
};

const std::vector<ModelInfo>& models() {
  static const std::vector<ModelInfo> m = {
      {"npn13G2", 'q', "npn13G2", 4, {"C", "B", "E"}, true, {"Nx", "le", "we", "m"}, {"Nx", "le", "we"}},
      {"rppd", 'r', "rppd", 3, {"1", "2"}, true, {"w", "l", "b", "m"}, {"w", "l"}},
      {"rsil", 'r', "rsil", 3, {"1", "2"}, true, {"w", "l", "m"}, {"w", "l"}},  // the rsil PCell has no b
      {"ptap1", 'r', "ptap1", 2, {"1"}, true, {"A", "P", "m"}, {}},
      {"cap_cmim", 'c', "cmim", 2, {"1", "2"}, false, {"w", "l", "m"}, {"w", "l"}},
  };
  return m;
}

const ModelInfo* findModel(const std::string& name) {
  for (auto& m : models())
    if (lower(name) == lower(m.model)) return &m;
  return nullptr;
}

Device parseDevice(const std::string& file, const Stmt& st) {
  const auto& t = st.toks;
  Device d;
  d.name = t[0].text;
  d.line = t[0].line;
  char letter = static_cast<char>(std::tolower(static_cast<unsigned char>(d.name[0])));
  if (letter != 'q' && letter != 'r' && letter != 'c')
    fail(file, d.line, "unknown device " + d.name + " (only Q, R and C elements)");
  // the model is the first token that names a known model of this letter
  const ModelInfo* mi = nullptr;
  size_t mpos = 0;
  for (size_t i = 1; i < t.size() && t[i].text.find('=') == std::string::npos; ++i) {
    const ModelInfo* m = findModel(t[i].text);
    if (m && m->letter == letter && static_cast<int>(i) - 1 == m->nodes) {
      mi = m;
      mpos = i;
      break;
    }
  }
  if (!mi) {
    // name the token where the model should be, for a useful message
    size_t guess = letter == 'q' ? 5 : (letter == 'c' ? 3 : 4);
    for (size_t i = 1; i < t.size(); ++i)
      if (t[i].text.find('=') != std::string::npos) {
        guess = i - 1;
        break;
      }
    if (guess >= t.size() || guess < 1) fail(file, d.line, d.name + ": missing nodes or model");
    fail(file, t[guess].line, d.name + ": unknown model " + t[guess].text);
  }
  d.model = mi->model;
  d.pcell = mi->pcell;
  d.terms = mi->terms;
  for (size_t i = 1; i < mpos; ++i) d.nets.push_back(t[i].text);
  if (mi->hasSub) {
    if (d.nets.back() != "sub!")
      fail(file, t[mpos - 1].line, d.name + ": substrate node must be sub!, not " + d.nets.back());
    d.nets.pop_back();
  }
  std::map<std::string, Token> kv;
  for (size_t i = mpos + 1; i < t.size(); ++i) {
    auto eq = t[i].text.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == t[i].text.size())
      fail(file, t[i].line, d.name + ": expected key=value, got " + t[i].text);
    std::string k = t[i].text.substr(0, eq);
    if (std::find(mi->allowed.begin(), mi->allowed.end(), k) == mi->allowed.end())
      fail(file, t[i].line, d.name + ": unknown parameter " + k + " for " + mi->model);
    if (kv.count(k)) fail(file, t[i].line, d.name + ": parameter " + k + " given twice");
    kv[k] = Token{t[i].text.substr(eq + 1), t[i].line};
  }
  for (auto& r : mi->required)
    if (!kv.count(r)) fail(file, d.line, d.name + ": missing parameter " + r);
  if (kv.count("m")) {
    long m;
    if (!parseInt(kv["m"].text, m)) fail(file, kv["m"].line, d.name + ": m=" + kv["m"].text + " is not a number");
    // the kit's LVS matches Nx=<n> layouts only with m=1
    if (m != 1) fail(file, kv["m"].line, d.name + ": m=" + kv["m"].text + " out of range (only m=1; use Nx)");
  }
  auto length = [&](const std::string& k, long minNm) {
    long nm;
    const Token& v = kv[k];
    if (!spiceToNm(v.text, nm)) fail(file, v.line, d.name + ": " + k + "=" + v.text + " is not a length in whole nm");
    if (nm < minNm || nm > 1000000)
      fail(file, v.line, d.name + ": " + k + "=" + v.text + " out of range");
    d.params.push_back({k, nmToMicronString(nm)});
  };
  auto integer = [&](const std::string& k, long lo, long hi, long dflt) {
    long n = dflt;
    if (kv.count(k)) {
      const Token& v = kv[k];
      if (!parseInt(v.text, n)) fail(file, v.line, d.name + ": " + k + "=" + v.text + " is not a number");
      if (n < lo || n > hi) fail(file, v.line, d.name + ": " + k + "=" + v.text + " out of range " +
                                                  std::to_string(lo) + ".." + std::to_string(hi));
    }
    d.params.push_back({k, std::to_string(n)});
  };
  if (d.pcell == "npn13G2") {
    integer("Nx", 1, 10, 1);  // the PCell's range
    length("le", 1);
    length("we", 1);
  } else if (d.pcell == "rppd" || d.pcell == "rsil") {
    length("w", 500);  // the PCells' Wmin/Lmin 0.5u
    length("l", 500);
    if (d.pcell == "rppd") integer("b", 0, 100, 0);
  } else if (d.pcell == "ptap1") {
    for (auto& p : kv) {
      double v;
      if (!parseSpiceNumber(p.second.text, v))
        fail(file, p.second.line, d.name + ": " + p.first + "=" + p.second.text + " is not a number");
      if (v <= 0) fail(file, p.second.line, d.name + ": " + p.first + "=" + p.second.text + " out of range");
    }
  } else if (d.pcell == "cmim") {
    length("w", 1);
    length("l", 1);
  }
  return d;
}

}  // namespace

Netlist parseNetlist(const std::string& file) {
  Netlist n;
  n.file = file;
  auto lines = readLines(file);
  std::vector<Stmt> stmts;
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i) + 1;
    auto toks = splitLine(lines[i], 0);
    if (toks.empty() || toks[0][0] == '*') continue;
    bool cont = toks[0][0] == '+';
    if (cont) {
      if (stmts.empty()) fail(file, ln, "continuation line '+' with nothing to continue");
      toks[0].erase(0, 1);
      if (toks[0].empty()) toks.erase(toks.begin());
    } else {
      stmts.push_back({});
    }
    for (auto& t : toks) stmts.back().toks.push_back({t, ln});
  }
  bool inSub = false, done = false;
  std::set<std::string> names;
  for (auto& st : stmts) {
    const Token& head = st.toks[0];
    std::string kw = lower(head.text);
    if (kw[0] == '.') {
      if (kw == ".subckt") {
        if (inSub) fail(file, head.line, ".subckt inside .subckt " + n.name);
        if (done) fail(file, head.line, "a second .subckt (one cell a file)");
        if (st.toks.size() < 3) fail(file, head.line, ".subckt needs a name and ports");
        n.name = st.toks[1].text;
        n.subcktLine = head.line;
        for (size_t i = 2; i < st.toks.size(); ++i) {
          if (st.toks[i].text.find('=') != std::string::npos)
            fail(file, st.toks[i].line, ".subckt parameters are not supported");
          if (n.isPort(st.toks[i].text)) fail(file, st.toks[i].line, "port " + st.toks[i].text + " listed twice");
          n.ports.push_back(st.toks[i].text);
        }
        inSub = true;
      } else if (kw == ".ends") {
        if (!inSub) fail(file, head.line, ".ends without .subckt");
        if (st.toks.size() > 2 || (st.toks.size() == 2 && st.toks[1].text != n.name))
          fail(file, head.line, ".ends does not name .subckt " + n.name);
        inSub = false;
        done = true;
      } else {
        fail(file, head.line, "unknown keyword " + head.text);
      }
      continue;
    }
    if (!inSub) fail(file, head.line, head.text + " outside .subckt");
    Device d = parseDevice(file, st);
    if (!names.insert(d.name).second) fail(file, d.line, "device " + d.name + " defined twice");
    n.devices.push_back(d);
  }
  int last = static_cast<int>(lines.size());
  if (inSub) fail(file, n.subcktLine, ".subckt " + n.name + " has no .ends: truncated file?");
  if (!done) fail(file, last, "no .subckt in file");
  if (n.devices.empty()) fail(file, n.subcktLine, ".subckt " + n.name + " has no devices");
  for (auto& p : n.ports)
    if (!n.hasNet(p)) fail(file, n.subcktLine, "port " + p + " is not connected to any device");
  return n;
}

std::vector<std::string> deviceLines(const Netlist& n) {
  std::vector<std::string> out;
  for (auto& d : n.devices) {
    std::string l = "device " + d.key();
    if (std::find(out.begin(), out.end(), l) == out.end()) out.push_back(l);
  }
  return out;
}

}  // namespace agil
