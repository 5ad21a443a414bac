#include "spice/cache.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

namespace threadpi::spice {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

// words of a dot line; a word in single or double quotes keeps its spaces
std::vector<std::string> words(const std::string& line)
{
    std::vector<std::string> result;
    std::size_t i = line.find_first_not_of(" \t");
    if (i == std::string::npos || line[i] != '.')
        return result;
    while (i < line.size()) {
        while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        if (i >= line.size())
            break;
        std::string word;
        if (line[i] == '"' || line[i] == '\'') {
            const char quote = line[i];
            const auto close = std::min(line.find(quote, i + 1), line.size());
            word = line.substr(i + 1, close - i - 1);
            i = close + 1;
        } else {
            while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
                word += line[i++];
        }
        result.push_back(word);
    }
    return result;
}

std::string expand_environment(const std::string& text, const std::string& where)
{
    std::string result;
    std::size_t i = 0;
    while (i < text.size()) {
        if (text[i] != '$') {
            result += text[i++];
            continue;
        }
        std::string name;
        std::size_t next = i + 1;
        if (next < text.size() && text[next] == '{') {
            const auto close = text.find('}', next);
            if (close == std::string::npos)
                throw std::runtime_error("unclosed ${ in path " + text + " (" + where + ")");
            name = text.substr(next + 1, close - next - 1);
            next = close + 1;
        } else {
            while (next < text.size()
                   && (std::isalnum(static_cast<unsigned char>(text[next])) || text[next] == '_'))
                name += text[next++];
        }
        if (name.empty())
            throw std::runtime_error("bare $ in path " + text + " (" + where + ")");
        const char* value = std::getenv(name.c_str());
        if (value == nullptr)
            throw std::runtime_error("environment variable " + name + " is not set for path " + text
                                     + " (" + where + ")");
        result += value;
        i = next;
    }
    return result;
}

std::string read_file_text(const std::string& path, const std::string& where)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw std::runtime_error("cannot read spice input " + path + " (" + where + ")");
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

class Resolver {
public:
    std::set<std::string> files;

    void scan(const std::vector<std::string>& lines, const fs::path& folder, const std::string& source)
    {
        for (std::size_t n = 0; n < lines.size(); ++n) {
            const auto tokens = words(lines[n]);
            if (tokens.empty())
                continue;
            const auto keyword = lower(tokens[0]);
            const std::string where = source + " line " + std::to_string(n + 1);

            if (keyword == ".include" || keyword == ".inc") {
                if (tokens.size() < 2)
                    throw std::runtime_error(".include without a file at " + where);
                visit(resolve(tokens[1], folder, where), "", where);
            } else if (keyword == ".lib") {
                if (tokens.size() < 2)
                    throw std::runtime_error(".lib without a file or section at " + where);
                if (tokens.size() >= 3) {
                    visit(resolve(tokens[1], folder, where), tokens[2], where);
                    continue;
                }

                // a section definition is read only when a .lib call selects it
                bool closed = false;
                while (!closed && n + 1 < lines.size()) {
                    const auto inner = words(lines[++n]);
                    closed = !inner.empty() && lower(inner[0]) == ".endl";
                }
                if (!closed)
                    throw std::runtime_error("section " + tokens[1] + " has no .endl (" + where + ")");
            }
        }
    }

    void visit(const std::string& path, const std::string& section, const std::string& where)
    {
        const std::string key = path + "\n" + lower(section);
        if (done_.count(key) != 0)
            return;
        if (std::find(active_.begin(), active_.end(), key) != active_.end()) {
            std::string chain;
            for (const auto& entry : active_)
                chain += entry.substr(0, entry.find('\n')) + " -> ";
            throw std::runtime_error("include cycle: " + chain + path + " (" + where + ")");
        }

        active_.push_back(key);
        files.insert(path);
        const auto lines = split_lines(read_file_text(path, "named at " + where));
        const fs::path folder = fs::path(path).parent_path();
        if (section.empty())
            scan(lines, folder, path);
        else
            scan(section_lines(lines, path, section, where), folder, path + " section " + section);
        active_.pop_back();
        done_.insert(key);
    }

private:
    std::vector<std::string> active_;
    std::set<std::string> done_;

    static std::string resolve(const std::string& name, const fs::path& folder, const std::string& where)
    {
        fs::path path(expand_environment(name, where));
        if (path.is_relative())
            path = folder / path;
        return fs::absolute(path).lexically_normal().string();
    }

    // body lines keep their own numbering so that messages point at the file line
    static std::vector<std::string> section_lines(const std::vector<std::string>& lines, const std::string& path,
                                                  const std::string& section, const std::string& where)
    {
        const auto wanted = lower(section);
        for (std::size_t n = 0; n < lines.size(); ++n) {
            const auto tokens = words(lines[n]);
            if (tokens.size() != 2 || lower(tokens[0]) != ".lib" || lower(tokens[1]) != wanted)
                continue;
            std::vector<std::string> body(n + 1);
            for (std::size_t k = n + 1; k < lines.size(); ++k) {
                const auto inner = words(lines[k]);
                if (!inner.empty() && lower(inner[0]) == ".endl")
                    return body;
                body.push_back(lines[k]);
            }
            throw std::runtime_error("section " + section + " in " + path + " has no .endl");
        }
        throw std::runtime_error("section " + section + " not found in " + path + " (named at " + where + ")");
    }
};

}

std::string sha256_hex(const std::string& bytes)
{
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context(EVP_MD_CTX_new(), &EVP_MD_CTX_free);
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1
        || EVP_DigestUpdate(context.get(), bytes.data(), bytes.size()) != 1
        || EVP_DigestFinal_ex(context.get(), digest, &length) != 1)
        throw std::runtime_error("sha256 digest failed in libcrypto");

    static const char hex[] = "0123456789abcdef";
    std::string text;
    text.reserve(2 * length);
    for (unsigned int i = 0; i < length; ++i) {
        text += hex[digest[i] >> 4];
        text += hex[digest[i] & 0x0f];
    }
    return text;
}

std::string sha256_file(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw std::runtime_error("cannot read file for sha256: " + path);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    if (stream.bad())
        throw std::runtime_error("read error in file for sha256: " + path);
    return sha256_hex(buffer.str());
}

std::vector<std::string> resolved_inputs(const std::string& deck_text, const std::string& deck_folder)
{
    Resolver resolver;
    resolver.scan(split_lines(deck_text), fs::path(deck_folder), "deck");
    return {resolver.files.begin(), resolver.files.end()};
}

std::string ngspice_version()
{
    static const std::string version = [] {
        FILE* pipe = popen("ngspice -v 2>&1", "r");
        if (pipe == nullptr)
            throw std::runtime_error("cannot run ngspice -v");
        std::string output;
        char buffer[512];
        while (std::fgets(buffer, sizeof buffer, pipe) != nullptr)
            output += buffer;
        const int status = pclose(pipe);
        if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            throw std::runtime_error("ngspice -v failed: " + trim(output));

        for (const auto& line : split_lines(output)) {
            if (line.find("ngspice-") == std::string::npos)
                continue;
            const auto start = line.find_first_not_of("* \t");
            return trim(line.substr(start));
        }
        throw std::runtime_error("ngspice -v printed no version line: " + trim(output));
    }();
    return version;
}

std::string input_stamp(const std::vector<std::string>& files, const std::string& version)
{
    std::string stamp;
    for (const auto& file : files)
        stamp += "* input " + sha256_file(file) + " " + file + "\n";
    stamp += "* ngspice " + version + "\n";
    return stamp;
}

std::string cache_key(const std::string& deck_text)
{
    return sha256_hex(deck_text);
}

void check_loop_rules(const std::string& deck_text)
{
    struct Opener {
        std::string word;
        std::size_t line;
    };
    static const std::set<std::string> loops = {"foreach", "while", "repeat", "dowhile"};

    const auto lines = split_lines(deck_text);
    bool in_control = false;
    std::size_t control_line = 0;
    std::vector<Opener> open;

    for (std::size_t n = 0; n < lines.size(); ++n) {
        const std::size_t number = n + 1;
        const auto text = trim(lines[n]);
        const auto word_end = text.find_first_of(" \t(;");
        const auto word = lower(text.substr(0, word_end));

        if (!in_control) {
            if (word == ".control") {
                in_control = true;
                control_line = number;
            }
            continue;
        }

        if (word == ".endc") {
            if (!open.empty())
                throw std::runtime_error("line " + std::to_string(open.back().line) + ": " + open.back().word
                                         + " has no end before .endc at line " + std::to_string(number));
            in_control = false;
        } else if (loops.count(word) != 0 || word == "if") {
            open.push_back({word, number});
        } else if (word == "end") {
            if (open.empty())
                throw std::runtime_error("line " + std::to_string(number) + ": end without an open loop or if: "
                                         + text);
            open.pop_back();
        } else if (word == "reset" || word == "alterparam") {
            // reset and alterparam reread the deck and the model library, seconds on every pass
            for (auto it = open.rbegin(); it != open.rend(); ++it) {
                if (loops.count(it->word) == 0)
                    continue;
                throw std::runtime_error("line " + std::to_string(number) + ": " + word + " inside the "
                                         + it->word + " loop of line " + std::to_string(it->line)
                                         + " rereads the deck on every pass: " + text);
            }
        }
    }

    if (!open.empty())
        throw std::runtime_error("line " + std::to_string(open.back().line) + ": " + open.back().word
                                 + " has no end");
    if (in_control)
        throw std::runtime_error("line " + std::to_string(control_line) + ": .control has no .endc");
}

}
