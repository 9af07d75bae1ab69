// currents.txt (written by benches/currents.py): the DC current into every
// device terminal and port of a cell in every state of the DC proof, which
// the router sizes its wires and vias for.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace agil {

struct Currents {
  std::string file;
  std::string cell;
  // the file's points and logic lines; its states are every pair of the two
  std::vector<std::string> points, logic;
  int states = 0;
  // signed, amperes, positive into the device terminal from its net; one value a state
  std::map<std::string, std::vector<double>> term;  // "Q1.C", "RL1.2", "RT.1"
  // signed, positive into the cell at the port
  std::map<std::string, std::vector<double>> port;  // "GND", "D_P"
};

// Reads and checks the whole file (every pair of a listed point and a listed
// logic state is one state, every state has every entry once, the max lines
// agree, `end` closes it); any fault stops with file:line. The lists
// themselves are held to spec.yaml and benches/dcop.py by the writer and by
// the Python reader (benches/currents.py), not here.
Currents parseCurrents(const std::string& file);

}  // namespace agil
