// The SPICE subset of cells/*/*.spice: one .subckt with Q (npn13G2),
// R (rppd, rsil, ptap1) and C (cap_cmim) elements.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace agil {

struct Device {
  std::string name;
  std::string model;                   // as in the netlist: npn13G2, rppd, cap_cmim...
  std::string pcell;                   // the kit PCell: npn13G2, rppd, rsil, ptap1, cmim
  std::vector<std::string> terms;      // PCell terminal names: C B E / 1 2 / 1
  std::vector<std::string> nets;       // net of each terminal
  std::vector<std::pair<std::string, std::string>> params;  // PCell strings, kit order
  int line = 0;
  // "npn13G2 Nx=1 le=0.9u we=0.07u": the devices.txt / footprints.txt key
  std::string key() const;
  std::string netOf(const std::string& term) const;  // "" if no such terminal
};

struct Netlist {
  std::string file;
  std::string name;
  int subcktLine = 0;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  const Device* find(const std::string& dev) const;
  bool hasNet(const std::string& net) const;
  bool isPort(const std::string& net) const;
};

Netlist parseNetlist(const std::string& file);
// distinct PCell variants in order of first use, as devices.txt lines
std::vector<std::string> deviceLines(const Netlist& n);

}  // namespace agil
