#include "writer/atomic.h"

#include <cstdio>
#include <fstream>
#include <unistd.h>

#include "parsers/common.h"

namespace agil {

AtomicFile::AtomicFile(const std::string& path)
    : path_(path), temp_(path + ".tmp" + std::to_string(getpid())) {}

AtomicFile::~AtomicFile() {
  if (!done_) std::remove(temp_.c_str());
}

void AtomicFile::write(const std::string& text) {
  std::ofstream out(temp_, std::ios::binary | std::ios::trunc);
  if (!out) fail("cannot write " + temp_);
  out << text;
  out.close();
  if (!out) fail("cannot write " + temp_);
}

void AtomicFile::commit() {
  if (std::rename(temp_.c_str(), path_.c_str()) != 0) fail("cannot rename " + temp_ + " to " + path_);
  done_ = true;
}

}  // namespace agil
