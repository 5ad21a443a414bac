#pragma once

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <string>

namespace flow {

inline const std::string source = THREADPI_SOURCE_DIR;
inline const std::string tool = source + "/build/cmake/thread-pi";

struct Outcome {
    int status = 0;
    std::string output;
};

// a shell command with its stderr joined to its stdout
inline Outcome run(const std::string& command) {
    Outcome outcome;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run " + command);
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        outcome.output += buffer;
    int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}

// an empty folder of its own under the test's temporary folder
inline std::string scratch(const std::string& name) {
    auto folder = std::filesystem::path(::testing::TempDir()) / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

// lines of a tool's output that start with Warning or Error
inline std::string warnings(const std::string& output) {
    std::istringstream lines(output);
    std::string line, found;
    while (std::getline(lines, line))
        if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0)
            found += line + "\n";
    return found;
}

inline std::string pdk() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

}
