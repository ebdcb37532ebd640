// loaded_files, cache_key and Cache
#include <gtest/gtest.h>

#include <algorithm>
#include <atomic>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>

#include <unistd.h>

#include "expect_error.h"
#include "temp_folder.h"
#include "kit/kit.h"
#include "spice/runner.h"

using namespace cibank;
using namespace cibank::spice;

namespace {

using cibank::test::TempFolder;


void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream out(path, std::ios::binary);
    out << text;
    ASSERT_TRUE(out.good()) << path;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

const std::string inverter_deck =
    "* inverter\n"
    ".lib cornerMOSlv.lib mos_tt\n"
    ".include sg13g2_stdcell.spice\n"
    "X1 y a vdd vss sg13g2_inv_1\n"
    ".control\n"
    "set num_threads=1\n"
    ".endc\n"
    ".end\n";

const std::string version = "ngspice-45 : Circuit level simulation program\n";

bool holds(const std::vector<fs::path>& files, const fs::path& file) {
    return std::find(files.begin(), files.end(), file) != files.end();
}

// A $PDK_ROOT tree holding copies of the files Kit::open_at checks and the inverter deck loads
fs::path copy_kit(const kit::Kit& real, const fs::path& root) {
    const fs::path real_kit = real.kit_dir();
    const fs::path kit = root / "ihp-sg13g2";
    const std::vector<std::string> files = {
        "libs.tech/ngspice/.spiceinit",
        "libs.tech/ngspice/models/cornerMOSlv.lib",
        "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
        "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
        "libs.tech/ngspice/osdi/psp103.osdi",
        "libs.tech/ngspice/osdi/psp103_nqs.osdi",
        "libs.tech/ngspice/osdi/r3_cmc.osdi",
        "libs.tech/ngspice/osdi/mosvar.osdi",
        "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    };
    for (const std::string& file : files) {
        fs::create_directories((kit / file).parent_path());
        fs::copy_file(real_kit / file, kit / file);
    }
    return root;
}

}  // namespace

// loaded_files

TEST(LoadedFiles, FollowsInverterDeckThroughRealKit) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const auto files = loaded_files(inverter_deck, kit);

    const fs::path osdi = kit.osdi_dir();
    const fs::path models = kit.model_dir();
    for (const fs::path& expected :
         {kit.spiceinit(), osdi / "psp103.osdi", osdi / "psp103_nqs.osdi", osdi / "r3_cmc.osdi",
          osdi / "mosvar.osdi", models / "cornerMOSlv.lib", models / "sg13g2_moslv_mod.lib",
          models / "sg13g2_moslv_parm.lib", kit.cell_spice()}) {
        EXPECT_TRUE(holds(files, fs::absolute(expected).lexically_normal())) << expected;
    }
    EXPECT_EQ(files.size(), 9u);

    // files of other sections of cornerMOSlv.lib
    EXPECT_FALSE(holds(files, fs::absolute(models / "sg13g2_moslv_stat.lib").lexically_normal()));
    EXPECT_FALSE(holds(files, fs::absolute(models / "sg13g2_moslv_mismatch.lib").lexically_normal()));
    EXPECT_FALSE(
        holds(files, fs::absolute(models / "sg13g2_moslv_mod_mismatch.lib").lexically_normal()));

    EXPECT_TRUE(std::is_sorted(files.begin(), files.end()));
    EXPECT_EQ(std::adjacent_find(files.begin(), files.end()), files.end());
}

TEST(LoadedFiles, DotCommandsAreCaseInsensitive) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const std::string upper =
        "* inverter\n.LIB cornerMOSlv.lib MOS_TT\n.INC sg13g2_stdcell.spice\n";
    EXPECT_EQ(loaded_files(upper, kit), loaded_files(inverter_deck, kit));
}

TEST(LoadedFiles, MissingSectionThrows) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    expect_error_containing(
        [&] { loaded_files("* deck\n.lib cornerMOSlv.lib mos_nosuch\n", kit); }, "mos_nosuch");
    expect_error_containing(
        [&] { loaded_files("* deck\n.lib cornerMOSlv.lib mos_nosuch\n", kit); }, "cornerMOSlv.lib");
}

TEST(LoadedFiles, MissingIncludedFileThrowsNamingIt) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const fs::path absent = folder.path() / "absent.lib";
    expect_error_containing([&] { loaded_files("* deck\n.include " + absent.string() + "\n", kit); },
                            absent.string());
    expect_error_containing([&] { loaded_files("* deck\n.include nosuch_models.lib\n", kit); },
                            "nosuch_models.lib");
}

TEST(LoadedFiles, MissingNestedFileThrowsNamingIt) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const fs::path outer = folder.path() / "outer.lib";
    write_text(outer, "* outer\n.include 'inner_absent.lib'\n");
    expect_error_containing([&] { loaded_files("* deck\n.inc " + outer.string() + "\n", kit); },
                            "inner_absent.lib");
    expect_error_containing([&] { loaded_files("* deck\n.inc " + outer.string() + "\n", kit); },
                            outer.string());
}

TEST(LoadedFiles, IncludeSkipsSectionsAndLibFollowsOne) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    write_text(folder.path() / "top.lib",
               "* top\n"
               ".include common.lib\n"
               ".lib fast\n"
               "  .include fast.lib\n"
               ".endl fast\n"
               ".LIB slow\n"
               "  .include \"slow.lib\"\n"
               ".ENDL slow\n");
    write_text(folder.path() / "common.lib", "* common\n");
    write_text(folder.path() / "fast.lib", "* fast\n");
    write_text(folder.path() / "slow.lib", "* slow\n");
    const fs::path top = folder.path() / "top.lib";

    const auto whole = loaded_files("* deck\n.include " + top.string() + "\n", kit);
    EXPECT_TRUE(holds(whole, folder.path() / "common.lib"));
    EXPECT_FALSE(holds(whole, folder.path() / "fast.lib"));
    EXPECT_FALSE(holds(whole, folder.path() / "slow.lib"));

    const auto slow = loaded_files("* deck\n.lib " + top.string() + " slow\n", kit);
    EXPECT_TRUE(holds(slow, top));
    EXPECT_TRUE(holds(slow, folder.path() / "slow.lib"));
    EXPECT_FALSE(holds(slow, folder.path() / "fast.lib"));
    EXPECT_FALSE(holds(slow, folder.path() / "common.lib"));
}

TEST(LoadedFiles, UnclosedSectionThrows) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const fs::path top = folder.path() / "top.lib";
    write_text(top, "* top\n.lib fast\n.param a=1\n");
    expect_error_containing([&] { loaded_files("* deck\n.lib " + top.string() + " fast\n", kit); },
                            "has no .endl");
}

TEST(LoadedFiles, FollowsCopiedKitRoot) {
    const auto real = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const auto copy = kit::Kit::open_at("ihp-sg13g2", copy_kit(real, folder.path()));
    const auto files = loaded_files(inverter_deck, copy);
    EXPECT_EQ(files.size(), 9u);
    for (const fs::path& file : files)
        EXPECT_EQ(file.string().rfind(folder.path().string(), 0), 0u) << file;
}

// cache_key

TEST(CacheKey, ChangedByteInCopiedModelFileMisses) {
    const auto real = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const auto copy = kit::Kit::open_at("ihp-sg13g2", copy_kit(real, folder.path()));
    const fs::path parameters = copy.model_dir() / "sg13g2_moslv_parm.lib";

    const std::string before = cache_key(inverter_deck, version, loaded_files(inverter_deck, copy));
    EXPECT_EQ(before.size(), 64u);
    EXPECT_EQ(before, cache_key(inverter_deck, version, loaded_files(inverter_deck, copy)));

    std::string bytes = read_text(parameters);
    const std::size_t middle = bytes.size() / 2;
    bytes[middle] = static_cast<char>(bytes[middle] ^ 1);
    write_text(parameters, bytes);
    const std::string changed = cache_key(inverter_deck, version, loaded_files(inverter_deck, copy));
    EXPECT_NE(before, changed);

    bytes[middle] = static_cast<char>(bytes[middle] ^ 1);
    write_text(parameters, bytes);
    EXPECT_EQ(before, cache_key(inverter_deck, version, loaded_files(inverter_deck, copy)));
}

TEST(CacheKey, ChangedByteInIncludedFileMisses) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const fs::path model = folder.path() / "model.lib";
    write_text(model, "* model\n.param vth=0.35\n");
    const std::string deck = "* deck\n.include " + model.string() + "\n";

    const std::string before = cache_key(deck, version, loaded_files(deck, kit));
    write_text(model, "* model\n.param vth=0.36\n");
    EXPECT_NE(before, cache_key(deck, version, loaded_files(deck, kit)));
    write_text(model, "* model\n.param vth=0.35\n");
    EXPECT_EQ(before, cache_key(deck, version, loaded_files(deck, kit)));
}

TEST(CacheKey, DeckAndVersionChangeKey) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const auto files = loaded_files(inverter_deck, kit);
    const std::string key = cache_key(inverter_deck, version, files);

    std::string deck = inverter_deck;
    deck[2] = 'I';
    EXPECT_NE(key, cache_key(deck, version, files));
    EXPECT_NE(key, cache_key(inverter_deck, version + " ", files));
    EXPECT_NE(key, cache_key(inverter_deck, version, {files.begin(), files.end() - 1}));
}

TEST(CacheKey, FieldsDoNotRunTogether) {
    EXPECT_NE(cache_key("ab", "c", {}), cache_key("a", "bc", {}));
    EXPECT_NE(cache_key("", "abc", {}), cache_key("abc", "", {}));
}

TEST(CacheKey, UnreadableFileThrowsNamingIt) {
    const TempFolder folder;
    const fs::path absent = folder.path() / "absent.lib";
    expect_error_containing([&] { cache_key("* deck\n", version, {absent}); }, absent.string());
}

// Cache

TEST(Cache, StoreThenFindGivesSamePoints) {
    const TempFolder folder;
    const Cache cache(folder.path() / "cache");
    const std::string key(64, 'a');
    const std::vector<PointResult> points = {{{"tpd_r", 1.0 / 3.0 * 1e-10}, {"vmax", 1.2}},
                                             {{"tpd_r", 1.448029e-10}, {"vmax", -5e-324}}};
    std::vector<PointResult> found;
    EXPECT_FALSE(cache.find(key, found));

    cache.store(key, points);
    ASSERT_TRUE(cache.find(key, found));
    EXPECT_EQ(found, points);

    // no temporary file stays behind
    std::size_t entries = 0;
    for (const auto& entry : fs::directory_iterator(folder.path() / "cache")) {
        EXPECT_EQ(entry.path().extension(), ".json") << entry.path();
        ++entries;
    }
    EXPECT_EQ(entries, 1u);
}

TEST(Cache, GarbledFileThrowsNamingIt) {
    const TempFolder folder;
    const Cache cache(folder.path());
    const std::string key(64, 'b');
    std::vector<PointResult> found;

    write_text(cache.path(key), "{\"points\": [{\"tpd_r\": 1.0e-10}");
    expect_error_containing([&] { cache.find(key, found); }, cache.path(key).string());

    write_text(cache.path(key), "{\"points\": [{\"tpd_r\": null}]}");
    expect_error_containing([&] { cache.find(key, found); }, "not a finite number");

    write_text(cache.path(key), "{\"points\": [{\"tpd_r\": \"1e-10\"}]}");
    expect_error_containing([&] { cache.find(key, found); }, cache.path(key).string());

    write_text(cache.path(key), "{\"points\": [{\"tpd_r\": 1e999}]}");
    expect_error_containing([&] { cache.find(key, found); }, cache.path(key).string());

    write_text(cache.path(key), "{\"values\": []}");
    expect_error_containing([&] { cache.find(key, found); }, "no points array");

    write_text(cache.path(key), "{\"points\": [{}]}");
    expect_error_containing([&] { cache.find(key, found); }, cache.path(key).string());
}

TEST(Cache, NonFiniteValueIsNotStored) {
    const TempFolder folder;
    const Cache cache(folder.path());
    const std::string key(64, 'c');
    EXPECT_THROW(cache.store(key, {{{"tpd_r", std::numeric_limits<double>::quiet_NaN()}}}), Error);
    std::vector<PointResult> found;
    EXPECT_FALSE(cache.find(key, found));
}

TEST(Cache, KeyMustBeHexadecimal) {
    const TempFolder folder;
    const Cache cache(folder.path());
    EXPECT_THROW(cache.path("../escape"), Error);
    EXPECT_THROW(cache.path(""), Error);
    EXPECT_THROW(cache.path(std::string(64, 'A')), Error);
}
