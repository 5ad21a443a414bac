#pragma once

#include <string>
#include <vector>

namespace threadpi::spice {

std::string sha256_hex(const std::string& bytes);
std::string sha256_file(const std::string& path);

// every file the deck reads, through nested .lib sections and .include lines
std::vector<std::string> resolved_inputs(const std::string& deck_text, const std::string& deck_folder);

std::string ngspice_version();

// comment lines "* input SHA256 PATH" and "* ngspice VERSION" for the deck head
std::string input_stamp(const std::vector<std::string>& files, const std::string& version);

std::string cache_key(const std::string& deck_text);

// throws when reset or alterparam stands inside a control loop
void check_loop_rules(const std::string& deck_text);

}
