// Model parameter file

#include "crevo/parameters.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace crevo {

namespace {

std::string trim(const std::string &text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

bool valid_name(const std::string &name) {
  if (name.empty() || !(std::islower(static_cast<unsigned char>(name[0])))) return false;
  for (char c : name)
    if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
      return false;
  return true;
}

}  // namespace

Parameters Parameters::load(const std::string &path) {
  std::ifstream file(path);
  if (!file) throw ParameterError("cannot open parameter file " + path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return parse(buffer.str(), path);
}

Parameters Parameters::parse(const std::string &text, const std::string &source) {
  Parameters parameters;
  parameters.source_ = source;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    const std::string where = source + ":" + std::to_string(number);

    // Drop comments and blank lines
    const auto hash = line.find('#');
    if (hash != std::string::npos) line = line.substr(0, hash);
    line = trim(line);
    if (line.empty()) continue;

    // Split name and value
    const auto equals = line.find('=');
    if (equals == std::string::npos) throw ParameterError(where + ": no '=' in '" + line + "'");
    const std::string name = trim(line.substr(0, equals));
    const std::string value = trim(line.substr(equals + 1));
    if (!valid_name(name)) throw ParameterError(where + ": bad name '" + name + "'");
    if (parameters.values_.count(name)) throw ParameterError(where + ": " + name + " given twice");

    // Read the number, all of it
    errno = 0;
    char *end = nullptr;
    const double number_value = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || errno != 0 || !std::isfinite(number_value))
      throw ParameterError(where + ": " + name + " is not a number: '" + value + "'");
    parameters.values_[name] = number_value;
  }
  if (parameters.values_.empty()) throw ParameterError(source + ": no parameters");
  return parameters;
}

bool Parameters::has(const std::string &name) const { return values_.count(name) != 0; }

double Parameters::get(const std::string &name) const {
  const auto found = values_.find(name);
  if (found == values_.end()) throw ParameterError(source_ + ": no parameter " + name);
  used_.insert(name);
  return found->second;
}

double Parameters::get(const std::string &name, double fallback) const {
  return has(name) ? get(name) : fallback;
}

void Parameters::set(const std::string &name, double value) {
  if (!valid_name(name)) throw ParameterError("bad name '" + name + "'");
  values_[name] = value;
}

std::vector<std::string> Parameters::names_with(const std::string &prefix) const {
  std::vector<std::string> names;
  for (const auto &entry : values_)
    if (entry.first.compare(0, prefix.size(), prefix) == 0) names.push_back(entry.first);
  return names;
}

void Parameters::check_all_used() const {
  for (const auto &entry : values_)
    if (!used_.count(entry.first)) throw ParameterError(source_ + ": unknown parameter " + entry.first);
}

std::string Parameters::text() const {
  std::ostringstream out;
  out.precision(10);
  for (const auto &entry : values_) out << entry.first << " = " << entry.second << "\n";
  return out.str();
}

}  // namespace crevo
