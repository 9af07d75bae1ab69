// Small helpers shared by the C++ tests: case paths, edited copies of case
// files in a per-test temporary folder, catching agil errors, running the
// agil binary.
#pragma once
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "parsers/common.h"

namespace agil_test {

namespace fs = std::filesystem;

inline std::string casePath(const std::string& name) { return std::string(AGIL_CASES) + "/" + name; }
inline std::string rootPath(const std::string& name) { return std::string(AGIL_ROOT) + "/" + name; }

// a fresh, empty folder for the running test
inline std::string tempDir() {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  fs::path d = fs::path(::testing::TempDir()) / ("agil_" + std::string(info->test_suite_name()) + "_" + info->name());
  fs::remove_all(d);
  fs::create_directories(d);
  return d.string();
}

inline std::vector<std::string> readAll(const std::string& path) {
  std::ifstream in(path);
  std::vector<std::string> lines;
  std::string l;
  while (std::getline(in, l)) lines.push_back(l);
  return lines;
}

inline void writeAll(const std::string& path, const std::vector<std::string>& lines) {
  std::ofstream out(path);
  for (auto& l : lines) out << l << "\n";
}

// copy of `src` into `dir` with its 1-based line `n` replaced (n = 0: unchanged);
// `keep` lines only when keep > 0 (a truncated copy)
inline std::string edited(const std::string& src, const std::string& dir, int n, const std::string& text,
                          int keep = 0) {
  auto lines = readAll(src);
  if (n > 0) lines.at(n - 1) = text;
  if (keep > 0) lines.resize(keep);
  std::string dst = dir + "/" + fs::path(src).filename().string();
  writeAll(dst, lines);
  return dst;
}

// the message of the agil::Error `f` throws, "" when it throws none
inline std::string errorOf(const std::function<void()>& f) {
  try {
    f();
  } catch (const agil::Error& e) {
    return e.what();
  }
  return "";
}

struct AgilRun {
  int rc;
  std::string err, out;
};

inline AgilRun runAgil(const std::string& args, const std::string& dir) {
  std::string errFile = dir + "/.stderr", outFile = dir + "/.stdout";
  std::string cmd = std::string(AGIL_BIN) + " " + args + " >" + outFile + " 2>" + errFile;
  int st = std::system(cmd.c_str());
  AgilRun r{WIFEXITED(st) ? WEXITSTATUS(st) : -1, "", ""};
  std::ifstream e(errFile), o(outFile);
  std::stringstream es, os;
  es << e.rdbuf();
  os << o.rdbuf();
  r.err = es.str();
  r.out = os.str();
  fs::remove(errFile);
  fs::remove(outFile);
  return r;
}

// names in `dir`, for "no output file left behind"
inline std::vector<std::string> listDir(const std::string& dir) {
  std::vector<std::string> names;
  for (auto& e : fs::directory_iterator(dir)) names.push_back(e.path().filename().string());
  std::sort(names.begin(), names.end());
  return names;
}

}  // namespace agil_test
