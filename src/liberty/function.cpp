#include "liberty/function.hpp"

#include <algorithm>
#include <cctype>
#include <set>
#include <stdexcept>

namespace threadpi::liberty {

namespace {

struct Parser {
    const std::string& text;
    const std::map<std::string, bool>* inputs;
    std::set<std::string>* names;
    std::size_t at = 0;

    void skip() {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at])))
            ++at;
    }

    [[noreturn]] void fail(const std::string& why) const {
        throw std::runtime_error("function \"" + text + "\": " + why + " at " + std::to_string(at));
    }

    bool starts_factor() {
        skip();
        if (at >= text.size())
            return false;
        char c = text[at];
        return c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    bool expression() {
        bool value = conjunction();
        for (;;) {
            skip();
            if (at < text.size() && (text[at] == '|' || text[at] == '+')) {
                ++at;
                value = conjunction() || value;
            } else if (at < text.size() && text[at] == '^') {
                ++at;
                value = conjunction() != value;
            } else {
                return value;
            }
        }
    }

    bool conjunction() {
        bool value = factor();
        for (;;) {
            skip();
            if (at < text.size() && (text[at] == '&' || text[at] == '*')) {
                ++at;
                value = factor() && value;
            } else if (starts_factor()) {
                value = factor() && value;
            } else {
                return value;
            }
        }
    }

    bool factor() {
        skip();
        if (at >= text.size())
            fail("expression ends early");
        bool value;
        if (text[at] == '!') {
            ++at;
            value = !factor();
        } else if (text[at] == '(') {
            ++at;
            value = expression();
            skip();
            if (at >= text.size() || text[at] != ')')
                fail("missing )");
            ++at;
        } else {
            auto begin = at;
            while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_'))
                ++at;
            if (begin == at)
                fail("unexpected character");
            auto name = text.substr(begin, at - begin);
            if (name == "0" || name == "1") {
                value = name == "1";
            } else {
                if (names)
                    names->insert(name);
                if (inputs) {
                    auto found = inputs->find(name);
                    if (found == inputs->end())
                        fail("no value for input " + name);
                    value = found->second;
                } else {
                    value = false;
                }
            }
        }
        skip();
        while (at < text.size() && text[at] == '\'') {
            ++at;
            value = !value;
            skip();
        }
        return value;
    }
};

}

bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs) {
    Parser parser{function, &inputs, nullptr};
    bool value = parser.expression();
    parser.skip();
    if (parser.at != function.size())
        parser.fail("unexpected text");
    return value;
}

std::vector<std::string> function_inputs(const std::string& function) {
    std::set<std::string> names;
    Parser parser{function, nullptr, &names};
    parser.expression();
    parser.skip();
    if (parser.at != function.size())
        parser.fail("unexpected text");
    return {names.begin(), names.end()};
}

std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string>& names) {
    if (names.size() > 16)
        throw std::runtime_error("more than 16 names to assign levels to");
    std::vector<std::map<std::string, bool>> all;
    for (unsigned long code = 0; code < (1ul << names.size()); ++code) {
        std::map<std::string, bool> levels;
        for (std::size_t bit = 0; bit < names.size(); ++bit)
            levels[names[bit]] = (code >> (names.size() - 1 - bit)) & 1;
        all.push_back(levels);
    }
    return all;
}

std::string levels_name(const std::map<std::string, bool>& levels) {
    std::string text;
    for (const auto& [name, level] : levels)
        text += (text.empty() ? "" : " ") + name + "=" + (level ? "1" : "0");
    return text;
}

}
