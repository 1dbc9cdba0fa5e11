#include "spice/runner.hpp"

#include <atomic>
#include <fstream>
#include <memory>
#include <sstream>
#include <string_view>

#include <nlohmann/json.hpp>
#include <unistd.h>
#include <xxhash.h>

#include "error.hpp"

namespace workingload::spice {

namespace {

constexpr int format_version = 2;

std::atomic<unsigned long> temporary_count{0};

struct StateDeleter {
    void operator()(XXH3_state_t* state) const { XXH3_freeState(state); }
};

// A tag byte and the length in little-endian order go ahead of each field, so that no two
// different sequences of fields feed the hash the same bytes.
void hash_field(XXH3_state_t* state, char tag, std::string_view text) {
    unsigned char header[9];
    header[0] = static_cast<unsigned char>(tag);
    std::uint64_t size = text.size();
    for (int index = 0; index < 8; ++index)
        header[1 + index] = static_cast<unsigned char>(size >> (8 * index));
    XXH3_128bits_update(state, header, sizeof header);
    XXH3_128bits_update(state, text.data(), text.size());
}

bool is_key(const std::string& key) {
    if (key.size() != 32)
        return false;
    return key.find_first_not_of("0123456789abcdef") == std::string::npos;
}

bool storable(const DeckResult& result) {
    if (!result.complete || !result.errors.empty())
        return false;
    for (const PointResult& point : result.points)
        if (!point.failed.empty())
            return false;
    return true;
}

nlohmann::json to_json(const DeckResult& result) {
    nlohmann::json points = nlohmann::json::array();
    for (const PointResult& point : result.points)
        points.push_back({{"label", point.label},
                          {"values", point.values},
                          {"failed", point.failed},
                          {"operating_point_fallback", point.operating_point_fallback}});
    return {{"format", format_version},
            {"complete", result.complete},
            {"errors", result.errors},
            {"points", points}};
}

// throws on a missing field or a field of the wrong type
DeckResult from_json(const nlohmann::json& entry) {
    if (entry.at("format").get<int>() != format_version)
        throw Error("cache entry of another format");
    DeckResult result;
    result.complete = entry.at("complete").get<bool>();
    result.errors = entry.at("errors").get<std::vector<std::string>>();
    for (const nlohmann::json& point : entry.at("points")) {
        PointResult each;
        each.label = point.at("label").get<std::string>();
        each.values = point.at("values").get<std::map<std::string, double>>();
        each.failed = point.at("failed").get<std::vector<std::string>>();
        each.operating_point_fallback = point.at("operating_point_fallback").get<bool>();
        result.points.push_back(std::move(each));
    }
    if (!storable(result))
        throw Error("cache entry of a failed or partial run");
    return result;
}

}

Cache::Cache(std::filesystem::path folder) : folder_(std::move(folder)) {}

std::string Cache::key(const Deck& deck, const std::string& version) const {
    std::unique_ptr<XXH3_state_t, StateDeleter> state(XXH3_createState());
    if (!state || XXH3_128bits_reset(state.get()) != XXH_OK)
        throw Error("cannot set up xxHash");

    hash_field(state.get(), 'd', deck.text);
    for (const std::filesystem::path& include : deck.includes) {
        std::ifstream file(include, std::ios::binary);
        if (!file)
            throw Error("deck " + deck.name + " includes " + include.string() + ", which cannot be read");
        std::ostringstream contents;
        contents << file.rdbuf();
        if (file.bad())
            throw Error("cannot read " + include.string());
        hash_field(state.get(), 'i', contents.str());
    }
    hash_field(state.get(), 'v', version);

    XXH128_canonical_t canonical;
    XXH128_canonicalFromHash(&canonical, XXH3_128bits_digest(state.get()));
    static const char digits[] = "0123456789abcdef";
    std::string hex;
    for (unsigned char byte : canonical.digest) {
        hex += digits[byte >> 4];
        hex += digits[byte & 15];
    }
    return hex;
}

std::optional<DeckResult> Cache::load(const std::string& key) const {
    if (!is_key(key))
        throw Error("malformed cache key " + key);
    std::filesystem::path path = folder_ / (key + ".json");
    std::error_code error;
    if (!std::filesystem::exists(path, error))
        return std::nullopt;

    try {
        std::ifstream file(path, std::ios::binary);
        if (!file)
            throw Error("unreadable cache entry");
        return from_json(nlohmann::json::parse(file));
    } catch (const std::exception&) {
        std::filesystem::remove(path, error);
        return std::nullopt;
    }
}

void Cache::store(const std::string& key, const DeckResult& result) const {
    if (!is_key(key))
        throw Error("malformed cache key " + key);
    if (!storable(result))
        return;

    std::filesystem::create_directories(folder_);
    std::filesystem::path path = folder_ / (key + ".json");
    // The count keeps two threads of one process that store the same key apart.
    std::filesystem::path temporary =
        folder_ / (key + ".json.tmp." + std::to_string(::getpid()) + "." + std::to_string(++temporary_count));

    std::ofstream file(temporary, std::ios::binary | std::ios::trunc);
    file << to_json(result).dump();
    file.close();
    std::error_code error;
    if (!file) {
        std::filesystem::remove(temporary, error);
        throw Error("cannot write cache entry " + temporary.string());
    }
    std::filesystem::rename(temporary, path, error);
    if (error) {
        std::string reason = error.message();
        std::filesystem::remove(temporary, error);
        throw Error("cannot rename cache entry to " + path.string() + ": " + reason);
    }
}

}
